// Probe of nesvo_model for tests/test_logic_bench.py: interpolation, start-up and div64.
`timescale 1ns / 1fs

module logic_model_probe;

  real        vtune;
  real        amplitude;
  logic [2:0] band;
  logic       en;
  logic       ckp, ckn, div64;

  nesvo_model model (
    .vtune(vtune), .band(band), .en(en),
    .ckp(ckp), .ckn(ckn), .amplitude(amplitude), .div64(div64)
  );

  int  edges;
  real first_ns, last_ns;

  always @(posedge div64) begin
    if (edges == 0) first_ns = $realtime;
    last_ns = $realtime;
    edges++;
  end

  initial begin
    vtune = 0.75;
    band = 3'd3;
    en = 1'b0;
    edges = 0;
    #1;

    // Interpolation
    for (int b = 0; b < 8; b++)
      for (int k = 0; k < model.table_points; k++)
        $display("point %0d %.6f %.9f", b, model.table_vtune[k],
                 model.interpolate(b, model.table_vtune[k]));
    for (int b = 0; b < 8; b++)
      for (int step = 0; step <= 100; step++)
        $display("curve %0d %.4f %.9f", b, 0.2 + 0.011 * step,
                 model.interpolate(b, 0.2 + 0.011 * step));

    // Start-up
    #9;
    $display("amplitude_off %.6f edges_off %0d", amplitude, edges);
    en = 1'b1;
    #(model.t90_ns);
    $display("amplitude_t90 %.6f final %.6f", amplitude, model.band_amplitude[3]);

    // Divider
    #200;
    edges = 0;
    #2000;
    $display("div64_ghz %.9f expected %.9f", 64.0 * (edges - 1) / (last_ns - first_ns),
             model.interpolate(3, 0.75));
    $display("probe end");
    $finish;
  end

endmodule
