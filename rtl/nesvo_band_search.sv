// Picks the NESVO band code nearest a target frequency while VTUNE is held at 0.75 V. We count
// VCO/64 over windows of 256 reference cycles and binary-search the code from the MSB, then
// measure the result c and the next band down in frequency (c+1) over one window of eight
// times that length each and keep the nearer. The counter's VCO/64 domain is held in reset
// whenever no search runs, and a window with no answer 300 reference cycles after it opened
// (2092 for a long window) ends the search with a fault.
module nesvo_band_search #(
  parameter int SETTLE_CYCLES = 400,
  parameter int WINDOW_CYCLES = 256,
  parameter int TIMEOUT_CYCLES = 300
) (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        start,
  input  logic [12:0] target,
  input  logic        vco_div64,
  output logic [2:0]  band,
  output logic        hold_vtune,
  output logic        busy,
  output logic        done,
  output logic        fault,
  output logic [12:0] count
);

  localparam int LONG_CYCLES = 8 * WINDOW_CYCLES;
  localparam int ANSWER_CYCLES = TIMEOUT_CYCLES - WINDOW_CYCLES;
  localparam int TIMER_MAX = (SETTLE_CYCLES > LONG_CYCLES + ANSWER_CYCLES) ?
                             SETTLE_CYCLES : LONG_CYCLES + ANSWER_CYCLES;
  localparam int TIMER_WIDTH = $clog2(TIMER_MAX + 1);
  localparam logic [12:0] WINDOW_FULL = 13'h1fff;

  typedef enum logic [1:0] {IDLE, SETTLE, WINDOW, ANSWER} state_t;
  typedef enum logic [1:0] {BINARY, OWN, NEIGHBOUR} stage_t;

  // Reference domain reset
  logic rst_ref_meta, rst_ref_n;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      rst_ref_meta <= 1'b0;
      rst_ref_n <= 1'b0;
    end else begin
      rst_ref_meta <= 1'b1;
      rst_ref_n <= rst_ref_meta;
    end
  end

  // VCO/64 domain reset
  // vco_clear is high whenever no search runs, so every search start and every time-out
  // clears the counter, the window synchroniser and the valid toggle asynchronously, even
  // with VCO/64 stopped. Release waits for two VCO/64 edges, so SETTLE_CYCLES must stay at
  // 4 or more or the first window can open on a domain still in reset.
  logic vco_clear;
  logic vco_reset_raw_n;
  logic rst_vco_meta, rst_vco_n;

  assign vco_reset_raw_n = rst_n & ~vco_clear;

  always_ff @(posedge vco_div64 or negedge vco_reset_raw_n) begin
    if (!vco_reset_raw_n) begin
      rst_vco_meta <= 1'b0;
      rst_vco_n <= 1'b0;
    end else begin
      rst_vco_meta <= 1'b1;
      rst_vco_n <= rst_vco_meta;
    end
  end

  // VCO/64 counter
  // result is stable from the valid toggle until the next window closes, so the reference
  // side reads it without a synchroniser once the toggle has crossed.
  logic        window_ref;
  logic        window_meta, window_sync, window_last;
  logic [12:0] edges;
  logic [12:0] result;
  logic        valid_toggle;

  always_ff @(posedge vco_div64 or negedge rst_vco_n) begin
    if (!rst_vco_n) begin
      window_meta <= 1'b0;
      window_sync <= 1'b0;
      window_last <= 1'b0;
      edges <= '0;
      result <= '0;
      valid_toggle <= 1'b0;
    end else begin
      window_meta <= window_ref;
      window_sync <= window_meta;
      window_last <= window_sync;

      if (window_sync && !window_last) begin
        edges <= 13'd1;
        result <= '0;
      end else if (window_sync && edges != WINDOW_FULL) begin
        edges <= edges + 13'd1;
      end

      if (!window_sync && window_last) begin
        result <= edges;
        valid_toggle <= ~valid_toggle;
      end
    end
  end

  // Valid toggle crossing
  logic valid_meta, valid_sync, valid_last;
  logic valid_edge;

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      valid_meta <= 1'b0;
      valid_sync <= 1'b0;
      valid_last <= 1'b0;
    end else if (vco_clear) begin
      valid_meta <= 1'b0;
      valid_sync <= 1'b0;
      valid_last <= 1'b0;
    end else begin
      valid_meta <= valid_toggle;
      valid_sync <= valid_meta;
      valid_last <= valid_sync;
    end
  end

  assign valid_edge = valid_sync ^ valid_last;

  // Search
  // start_last comes out of reset high, so a start held high through reset is not an edge.
  state_t                 state;
  stage_t                 stage;
  logic                   start_last;
  logic [TIMER_WIDTH-1:0] timer;
  logic [1:0]             trial_bit;
  logic [2:0]             saved_band;
  logic [12:0]            own_count;

  logic        keep_bit;
  logic [2:0]  decided;
  logic signed [13:0] own_offset, neighbour_offset;
  logic [13:0]        own_error, neighbour_error;
  logic [TIMER_WIDTH-1:0] window_last_cycle, answer_last_cycle;

  // target counts a long window, so one count of a short window weighs eight
  always_comb begin
    keep_bit = {result, 3'b000} >= {3'b000, target};
    decided = keep_bit ? band : (band & ~(3'b001 << trial_bit));
    own_offset = $signed({1'b0, own_count}) - $signed({1'b0, target});
    neighbour_offset = $signed({1'b0, result}) - $signed({1'b0, target});
    own_error = (own_offset < 0) ? 14'(-own_offset) : 14'(own_offset);
    neighbour_error = (neighbour_offset < 0) ? 14'(-neighbour_offset) : 14'(neighbour_offset);
    window_last_cycle = (stage == BINARY) ? TIMER_WIDTH'(WINDOW_CYCLES - 1)
                                          : TIMER_WIDTH'(LONG_CYCLES - 1);
    answer_last_cycle = window_last_cycle + TIMER_WIDTH'(ANSWER_CYCLES);
  end

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      state <= IDLE;
      stage <= BINARY;
      start_last <= 1'b1;
      timer <= '0;
      trial_bit <= 2'd2;
      saved_band <= 3'b011;
      own_count <= '0;
      window_ref <= 1'b0;
      vco_clear <= 1'b1;
      band <= 3'b011;
      busy <= 1'b0;
      done <= 1'b0;
      fault <= 1'b0;
      count <= '0;
    end else begin
      start_last <= start;
      done <= 1'b0;
      timer <= timer + 1'b1;

      case (state)
        IDLE: begin
          if (start && !start_last) begin
            saved_band <= band;
            fault <= 1'b0;
            busy <= 1'b1;
            vco_clear <= 1'b0;
            stage <= BINARY;
            trial_bit <= 2'd2;
            // VTUNE moves to 0.75 V here as well, so the first window always waits out a
            // settle, even when the code was already 100.
            band <= 3'b100;
            timer <= '0;
            state <= SETTLE;
          end
        end

        SETTLE: begin
          if (timer == TIMER_WIDTH'(SETTLE_CYCLES - 1)) begin
            window_ref <= 1'b1;
            timer <= '0;
            state <= WINDOW;
          end
        end

        WINDOW: begin
          if (timer == window_last_cycle) begin
            window_ref <= 1'b0;
            state <= ANSWER;
          end
        end

        ANSWER: begin
          if (valid_edge) begin
            timer <= '0;
            case (stage)
              BINARY: begin
                count <= result;
                if (trial_bit != 2'd0) begin
                  band <= decided | (3'b001 << (trial_bit - 2'd1));
                  trial_bit <= trial_bit - 2'd1;
                  state <= SETTLE;
                end else begin
                  band <= decided;
                  stage <= OWN;
                  if (decided == band) begin
                    window_ref <= 1'b1;
                    state <= WINDOW;
                  end else begin
                    state <= SETTLE;
                  end
                end
              end

              OWN: begin
                count <= result;
                if (band == 3'b111) begin
                  busy <= 1'b0;
                  done <= 1'b1;
                  vco_clear <= 1'b1;
                  state <= IDLE;
                end else begin
                  own_count <= result;
                  band <= band + 3'd1;
                  stage <= NEIGHBOUR;
                  state <= SETTLE;
                end
              end

              NEIGHBOUR: begin
                count <= result;
                if (own_error <= neighbour_error) band <= band - 3'd1;
                busy <= 1'b0;
                done <= 1'b1;
                vco_clear <= 1'b1;
                state <= IDLE;
              end

              default: state <= IDLE;
            endcase
          end else if (timer >= answer_last_cycle) begin
            band <= saved_band;
            fault <= 1'b1;
            busy <= 1'b0;
            done <= 1'b1;
            vco_clear <= 1'b1;
            state <= IDLE;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  assign hold_vtune = busy;

endmodule
