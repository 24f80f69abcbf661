// Reset of the band search with its inputs unknown, counting output bits left at X or Z.
`timescale 1ns / 1fs

module nesvo_reset_tb;

  localparam real REF_PERIOD_NS = 40.0;
  localparam int  OUTPUT_BITS = 20;

  logic        clk_ref;
  logic        rst_n;
  logic        start;
  logic [12:0] target;
  logic        vco_div64;
  logic [2:0]  band;
  logic        hold_vtune, busy, done, fault;
  logic [12:0] count;

  nesvo_band_search search (
    .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .target(target), .vco_div64(vco_div64),
    .band(band), .hold_vtune(hold_vtune), .busy(busy), .done(done), .fault(fault),
    .count(count)
  );

  initial clk_ref = 1'b0;
  always #(REF_PERIOD_NS / 2.0) clk_ref = ~clk_ref;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown;

  assign outputs = {band, hold_vtune, busy, done, fault, count};

  task automatic sample(input string when);
    for (int i = 0; i < OUTPUT_BITS; i++)
      if ($isunknown(outputs[i])) unknown[i] = 1'b1;
    $display("%s: outputs %b", when, outputs);
  endtask

  initial begin : main
    int unknown_bits;
    unknown = '0;

    // Power-up
    // The VCO is off and the controller is itself in reset, so the divider floats and the
    // start and target lines are unknown until the release.
    rst_n = 1'b0;
    start = 1'bx;
    target = 'x;
    vco_div64 = 1'bz;
    #(10 * REF_PERIOD_NS);
    sample("in reset");

    // Release between clock edges
    #(REF_PERIOD_NS / 4.0);
    rst_n = 1'b1;
    start = 1'b0;
    repeat (3) @(posedge clk_ref);
    #1 sample("3 cycles after release");

    // Divider at X
    repeat (100) begin
      @(posedge clk_ref);
      vco_div64 = ~vco_div64;
    end
    #1 sample("100 cycles after release");

    // Reset asserted again mid-run
    rst_n = 1'b0;
    #1 sample("reset asserted again");
    rst_n = 1'b1;
    repeat (5) @(posedge clk_ref);
    #1 sample("5 cycles after the second release");

    unknown_bits = 0;
    for (int i = 0; i < OUTPUT_BITS; i++) unknown_bits += unknown[i];
    $display("nesvo_reset_tb: unknown_outputs = %0d", unknown_bits);
    $display("nesvo_reset_tb: end");
    $finish;
  end

endmodule
