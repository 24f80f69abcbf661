// Reads the VCO model at the points of a plan file, then runs the band search on it.
`timescale 1ns / 1fs

module nesvo_model_search_tb;

  localparam real REFERENCE_HALF_NS = 20.0;
  localparam real CHECK_VTUNE = 0.75;
  localparam int  READ_CYCLES = 64;
  localparam real POINT_TIMEOUT_NS = 10000.0;
  localparam int  SEARCH_TIMEOUT_CYCLES = 20000;

  // VTUNE rests at the top of its range outside a search, so a window opened without
  // hold_vtune reads a clearly wrong frequency.
  localparam real IDLE_VTUNE = 1.2;

  real         vtune;
  real         point_vtune;
  real         amplitude;
  logic [2:0]  band;
  logic [2:0]  point_band;
  logic        searching;
  logic        en;
  logic        ckp, ckn, div64;

  logic        clk_ref;
  logic        rst_n;
  logic        start;
  logic [12:0] target;
  logic [2:0]  search_band;
  logic        hold_vtune, busy, done, fault;
  logic [12:0] count;

  int          held [0:7];

  nesvo_model model (
    .vtune(vtune), .band(band), .en(en),
    .ckp(ckp), .ckn(ckn), .amplitude(amplitude), .div64(div64)
  );

  nesvo_band_search search (
    .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .target(target), .vco_div64(div64),
    .band(search_band), .hold_vtune(hold_vtune), .busy(busy), .done(done), .fault(fault),
    .count(count)
  );

  // Who drives the model
  assign band = searching ? search_band : point_band;

  always @(searching, hold_vtune, point_vtune) begin
    if (!searching) vtune = point_vtune;
    else if (hold_vtune) vtune = CHECK_VTUNE;
    else vtune = IDLE_VTUNE;
  end

  // Reference clock
  initial begin
    clk_ref = 1'b0;
    forever #(REFERENCE_HALF_NS) clk_ref = !clk_ref;
  end

  // Time spent at each code
  always @(posedge clk_ref) begin
    if (searching && busy && !$isunknown(search_band)) held[search_band] = held[search_band] + 1;
  end

  // Model frequency by timing div64
  // The model places its edges to 1 fs, so 64 div64 periods (about 1.3 us) resolve the
  // frequency far below 1e-5. The first two edges after a change are skipped.
  task automatic read_point(input int code, input real volts);
    real first_ns, last_ns;
    bit  timed_out;
    point_band = code[2:0];
    point_vtune = volts;
    timed_out = 0;
    fork
      begin
        repeat (2) @(posedge div64);
        first_ns = $realtime;
        repeat (READ_CYCLES) @(posedge div64);
        last_ns = $realtime;
      end
      begin
        #(POINT_TIMEOUT_NS);
        timed_out = 1;
      end
    join_any
    disable fork;
    if (timed_out)
      $display("tb point band=%0d vtune=%.6f none", code, volts);
    else
      $display("tb point band=%0d vtune=%.6f freq_hz=%.10e", code, volts,
               64.0 * READ_CYCLES / ((last_ns - first_ns) * 1.0e-9));
  endtask

  // One band search
  task automatic run_search(input int code);
    int    previous;
    bit    timed_out;
    string chosen;
    string flag;
    for (int b = 0; b < 8; b++) held[b] = 0;
    searching = 1;
    target = code[12:0];
    previous = search_band;
    timed_out = 0;
    @(negedge clk_ref) start = 1'b1;
    fork
      do @(posedge clk_ref); while (done !== 1'b1);
      begin
        repeat (SEARCH_TIMEOUT_CYCLES) @(posedge clk_ref);
        timed_out = 1;
      end
    join_any
    disable fork;
    @(negedge clk_ref) start = 1'b0;
    chosen = "x";
    flag = "x";
    if (!$isunknown(search_band)) chosen = $sformatf("%0d", search_band);
    if (!$isunknown(fault)) flag = $sformatf("%0d", fault);
    $display("tb search target=%0d before=%0d after=%s fault=%s timeout=%0d held=%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d",
             code, previous, chosen, flag, timed_out,
             held[0], held[1], held[2], held[3], held[4], held[5], held[6], held[7]);
    repeat (4) @(negedge clk_ref);
  endtask

  // Plan
  initial begin
    string path;
    string line;
    int    fd;
    int    code;
    real   volts;

    searching = 0;
    point_band = 3'd0;
    point_vtune = CHECK_VTUNE;
    en = 1'b0;
    start = 1'b0;
    target = '0;
    rst_n = 1'b0;
    for (int b = 0; b < 8; b++) held[b] = 0;

    if (!$value$plusargs("model_plan=%s", path)) $fatal(1, "tb: no plan given (+model_plan=PATH)");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "tb: cannot open plan %s", path);

    repeat (4) @(negedge clk_ref);
    rst_n = 1'b1;
    en = 1'b1;
    #100;

    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      if ($sscanf(line, "point %d %f", code, volts) == 2) read_point(code, volts);
      else if ($sscanf(line, "search %d", code) == 1) run_search(code);
      else if (line != "\n" && line != "") $fatal(1, "tb: plan line not understood: %s", line);
    end
    $fclose(fd);
    $display("tb done");
    $finish;
  end

endmodule
