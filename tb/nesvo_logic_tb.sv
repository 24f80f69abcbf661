// Band search on the VCO model, self-checking, one case file a run (+cases=PATH).
`timescale 1ns / 1fs

module nesvo_logic_tb;

  localparam real REF_PERIOD_NS = 40.0;
  localparam real HOLD_V = 0.75;
  localparam real LOOP_V = 0.4;
  localparam real SINGLE_MHZ = 6.25;
  localparam real SUM_MHZ = 0.78125;
  localparam int  SINGLE_LIMIT = 2048;
  localparam int  SEARCH_LIMIT_CYCLES = 40000;
  localparam int  BANDS = 8;

  logic        clk_ref;
  logic        rst_n;
  logic        start;
  logic [12:0] target;
  logic        en;
  real         vtune;
  real         amplitude;
  logic        ckp, ckn, div64;
  logic [2:0]  band;
  logic        hold_vtune, busy, done, fault;
  logic [12:0] count;

  nesvo_model model (
    .vtune(vtune), .band(band), .en(en),
    .ckp(ckp), .ckn(ckn), .amplitude(amplitude), .div64(div64)
  );

  nesvo_band_search search (
    .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .target(target), .vco_div64(div64),
    .band(band), .hold_vtune(hold_vtune), .busy(busy), .done(done), .fault(fault),
    .count(count)
  );

  initial clk_ref = 1'b0;
  always #(REF_PERIOD_NS / 2.0) clk_ref = ~clk_ref;

  // Tuning loop stand-in
  // Away from 0.75 V while idle, so that a search that lets go of VTUNE counts the wrong band.
  always @(hold_vtune) vtune = hold_vtune ? HOLD_V : LOOP_V;

  // Tallies
  int checks;
  int failures;

  task automatic check(input bit ok, input string message);
    checks++;
    if (ok) begin
      $display("PASS %s", message);
    end else begin
      failures++;
      $display("FAIL %s", message);
    end
  endtask

  function automatic real magnitude(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  // Band frequencies at 0.75 V, MHz
  real band_mhz [0:BANDS-1];

  task automatic read_bands();
    for (int b = 0; b < BANDS; b++) band_mhz[b] = 1000.0 * model.interpolate(b, HOLD_V);
  endtask

  // Count monitor
  // The search moves to its next code on the clock edge that loads count, so the band that
  // was measured is the one seen on the falling edge before it.
  logic [2:0] band_before;
  bit         summed [0:BANDS-1];
  bit         monitor_on;

  always @(negedge clk_ref) band_before = band;

  always @(count) begin
    real expected;
    int  tolerance;
    string kind;
    if (monitor_on) begin
      if (count < SINGLE_LIMIT) begin
        expected = band_mhz[band_before] / SINGLE_MHZ;
        tolerance = 1;
        kind = "one window";
      end else begin
        expected = band_mhz[band_before] / SUM_MHZ;
        tolerance = 1;
        kind = "long window";
        summed[band_before] = 1;
      end
      check($rtoi($floor(expected + 0.5)) - tolerance <= count
              && count <= $rtoi($floor(expected + 0.5)) + tolerance,
            $sformatf("count: band %0d, %s %0d, expected %0d +/- %0d",
                      band_before, kind, count, $rtoi($floor(expected + 0.5)), tolerance));
    end
  end

  // Search driver
  task automatic start_search(input real target_mhz);
    target = 13'($rtoi($floor(target_mhz / SUM_MHZ + 0.5)));
    for (int b = 0; b < BANDS; b++) summed[b] = 0;
    @(negedge clk_ref);
    start = 1'b1;
    @(negedge clk_ref);
    @(negedge clk_ref);
    start = 1'b0;
  endtask

  task automatic wait_done(input string what, output bit finished);
    finished = 0;
    for (int cycle = 0; cycle < SEARCH_LIMIT_CYCLES && !finished; cycle++) begin
      @(posedge clk_ref);
      #1;
      if (done) finished = 1;
    end
    check(finished, $sformatf("%s ends within %0d reference cycles", what, SEARCH_LIMIT_CYCLES));
  endtask

  task automatic run_search(input real target_mhz, output bit finished);
    start_search(target_mhz);
    wait_done($sformatf("search for %.3f MHz", target_mhz), finished);
  endtask

  // Locked-row rule
  // The chosen band may be worse than the nearest by one count of the comparison that chose
  // it, which is the long window only when both bands were measured over it in this search.
  task automatic check_band(input real target_mhz, input string name);
    real actual_mhz;
    real chosen_error, nearest_error, allowance;
    int  nearest;
    actual_mhz = target * SUM_MHZ;
    nearest = 0;
    for (int b = 1; b < BANDS; b++)
      if (magnitude(band_mhz[b] - actual_mhz) < magnitude(band_mhz[nearest] - actual_mhz)) nearest = b;
    chosen_error = magnitude(band_mhz[band] - actual_mhz);
    nearest_error = magnitude(band_mhz[nearest] - actual_mhz);
    allowance = (summed[band] && summed[nearest]) ? SUM_MHZ : SINGLE_MHZ;
    check(fault === 1'b0 && chosen_error - nearest_error <= allowance + 1.0e-9,
          $sformatf("%s %.3f MHz (target %0d): band %0d at %.3f MHz, nearest %0d, error %.3f MHz against %.3f MHz, allowance %.5f MHz, fault %b",
                    name, target_mhz, target, band, band_mhz[band], nearest, chosen_error,
                    nearest_error, allowance, fault));
  endtask

  task automatic check_fault(input real target_mhz, input string name, input logic [2:0] held_band);
    check(fault === 1'b1 && band === held_band && busy === 1'b0 && hold_vtune === 1'b0,
          $sformatf("%s %.3f MHz: fault %b, band %0d (held %0d), busy %b", name, target_mhz,
                    fault, band, held_band, busy));
  endtask

  task automatic vco_on();
    en = 1'b1;
    #(20 * REF_PERIOD_NS);
  endtask

  // Cases
  task automatic run_case(input string kind, input real target_mhz);
    bit         finished;
    logic [2:0] held_band;
    held_band = band;

    if (kind == "search") begin
      run_search(target_mhz, finished);
      if (finished) check_band(target_mhz, "search");

    end else if (kind == "stopped") begin
      en = 1'b0;
      #(REF_PERIOD_NS);
      run_search(target_mhz, finished);
      if (finished) check_fault(target_mhz, "stopped VCO/64", held_band);
      vco_on();

    end else if (kind == "fault") begin
      run_search(target_mhz, finished);
      if (finished) check_fault(target_mhz, "fault", held_band);
      vco_on();

    end else if (kind == "restart") begin
      // Stop the VCO halfway through the first window, then search again once it runs.
      start_search(target_mhz);
      wait (search.window_ref === 1'b1);
      #(128 * REF_PERIOD_NS);
      en = 1'b0;
      wait_done($sformatf("stopped search for %.3f MHz", target_mhz), finished);
      if (finished) check_fault(target_mhz, "stopped mid-window", held_band);
      vco_on();
      run_search(target_mhz, finished);
      if (finished) check_band(target_mhz, "restart");

    end else begin
      $fatal(1, "nesvo_logic_tb: unknown case '%s'", kind);
    end
  endtask

  // Case file
  initial begin : main
    string path, line, kind;
    real   value;
    int    fd, fields, cases;

    rst_n = 1'b0;
    start = 1'b0;
    target = '0;
    en = 1'b0;
    vtune = LOOP_V;
    checks = 0;
    failures = 0;
    cases = 0;
    monitor_on = 0;

    if (!$value$plusargs("cases=%s", path)) $fatal(1, "nesvo_logic_tb: no +cases=PATH");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "nesvo_logic_tb: cannot open %s", path);

    #(5 * REF_PERIOD_NS);
    read_bands();
    for (int b = 0; b < BANDS; b++) $display("band %0d at 0.75 V: %.3f MHz", b, band_mhz[b]);
    rst_n = 1'b1;
    vco_on();
    monitor_on = 1;

    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      kind = "";
      fields = $sscanf(line, "%s %f", kind, value);
      if (fields <= 0 || kind.len() == 0 || kind[0] == "#" || kind == "table") continue;
      if (fields != 2) $fatal(1, "nesvo_logic_tb: %s: cannot read '%s'", path, line);
      cases++;
      run_case(kind, value);
    end
    $fclose(fd);

    if (cases == 0) $fatal(1, "nesvo_logic_tb: %s holds no case", path);
    $display("nesvo_logic_tb: cases = %0d", cases);
    $display("nesvo_logic_tb: checks = %0d", checks);
    $display("nesvo_logic_tb: failures = %0d", failures);
    $display("nesvo_logic_tb: end");
    $finish;
  end

endmodule
