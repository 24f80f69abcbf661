// Real-number model of the NESVO VCO, built from a table of transistor-level runs.
//
// The band's frequency is a monotone cubic (PCHIP) through the table's points in VTUNE,
// clamped at the table's ends. After EN rises the amplitude follows a first-order rise,
// A(t) = A_band * (1 - exp(-t / tau)) with tau = t90 / ln(10), and the clock runs once A(t)
// reaches 10 % of A_band. div64 is the chip divider's output at f/64, kept phase continuous
// across changes of f. The full-rate clock on ckp/ckn costs 64 times the events of div64, so
// it is generated only with the plusarg +nesvo_fullrate; otherwise ckp stays low and ckn high.
`timescale 1ns / 1fs

module nesvo_model (
  input  real        vtune,
  input  logic [2:0] band,
  input  logic       en,
  output logic       ckp,
  output logic       ckn,
  output real        amplitude,
  output logic       div64
);

  localparam int BANDS = 8;
  localparam int MAX_POINTS = 16;
  localparam int MAX_TOKENS = MAX_POINTS + 8;
  localparam real RAMP_STEP_NS = 0.05;

  // Table
  real  table_vtune [0:MAX_POINTS-1];
  int   table_points;
  real  t90_ns;
  real  band_amplitude [0:BANDS-1];
  real  band_freq [0:BANDS-1][0:MAX_POINTS-1];
  real  band_slope [0:BANDS-1][0:MAX_POINTS-1];
  int   band_count [0:BANDS-1];
  bit   table_ready;

  // Operating state
  real  tau_ns;
  real  amplitude_final;
  real  freq_ghz;
  real  start_ns;
  bit   live;
  bit   clock_on;
  bit   fullrate;
  event retune;
  event clock_change;

  // Tokenizer
  string tokens [0:MAX_TOKENS-1];
  int    token_count;

  task automatic split_line(input string line, input string path);
    string word;
    byte   character;
    token_count = 0;
    word = "";
    for (int i = 0; i <= line.len(); i++) begin
      character = (i < line.len()) ? line[i] : 8'd32;
      if (character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13) begin
        if (word.len() > 0) begin
          if (token_count == MAX_TOKENS)
            $fatal(1, "nesvo_model: %s: too many fields on one line", path);
          tokens[token_count] = word;
          token_count++;
          word = "";
        end
      end else begin
        word = {word, string'(character)};
      end
    end
  endtask

  function automatic bit is_comment(input string line);
    for (int i = 0; i < line.len(); i++) begin
      if (line[i] == "#") return 1;
      if (!(line[i] == " " || line[i] == "\t")) return 0;
    end
    return 0;
  endfunction

  function automatic bit is_number(input string word);
    bit   digits;
    byte  character;
    digits = 0;
    if (word.len() == 0) return 0;
    for (int i = 0; i < word.len(); i++) begin
      character = word[i];
      if (character >= "0" && character <= "9") digits = 1;
      else if (!(character == "." || character == "-" || character == "+" ||
                 character == "e" || character == "E")) return 0;
    end
    return digits;
  endfunction

  function automatic real number(input string word, input string path, input string what);
    if (!is_number(word))
      $fatal(1, "nesvo_model: %s: '%s' is not a number (%s)", path, word, what);
    return word.atoreal();
  endfunction

  // Table file
  // Icarus returns the array's size for a method called on an element of a string array, so
  // every token is copied to a plain string before .len(), indexing or .atoi().
  task automatic read_table(input string path);
    int    fd;
    int    status;
    int    code;
    string line;
    string first;
    string code_word;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "nesvo_model: cannot open table %s", path);
    table_points = 0;
    t90_ns = -1.0;
    for (int b = 0; b < BANDS; b++) band_count[b] = -1;

    while (!$feof(fd)) begin
      line = "";
      status = $fgets(line, fd);
      if (status == 0) break;
      if (is_comment(line)) continue;
      split_line(line, path);
      if (token_count == 0) continue;
      first = tokens[0];

      if (first == "vtune") begin
        if (token_count - 1 < 2 || token_count - 1 > MAX_POINTS)
          $fatal(1, "nesvo_model: %s: vtune needs 2 to %0d points", path, MAX_POINTS);
        table_points = token_count - 1;
        for (int k = 0; k < table_points; k++) begin
          table_vtune[k] = number(tokens[k + 1], path, "vtune");
          if (k > 0 && table_vtune[k] <= table_vtune[k - 1])
            $fatal(1, "nesvo_model: %s: vtune points must rise", path);
        end

      end else if (first == "t90_ns") begin
        if (token_count != 2) $fatal(1, "nesvo_model: %s: t90_ns takes one value", path);
        t90_ns = number(tokens[1], path, "t90_ns");
        if (t90_ns <= 0.0) $fatal(1, "nesvo_model: %s: t90_ns must be positive", path);

      end else if (first == "band") begin
        if (token_count < 5 || tokens[2] != "amp_v" || tokens[4] != "freq_ghz")
          $fatal(1, "nesvo_model: %s: band line must read 'band N amp_v A freq_ghz F...'", path);
        code_word = tokens[1];
        if (code_word.len() != 1 || code_word[0] < "0" || code_word[0] > "7")
          $fatal(1, "nesvo_model: %s: band code '%s' is not 0 to 7", path, code_word);
        code = code_word.atoi();
        if (band_count[code] >= 0) $fatal(1, "nesvo_model: %s: band %0d given twice", path, code);
        if (token_count - 5 > MAX_POINTS)
          $fatal(1, "nesvo_model: %s: band %0d has too many frequencies", path, code);
        band_amplitude[code] = number(tokens[3], path, "amp_v");
        if (band_amplitude[code] < 0.0)
          $fatal(1, "nesvo_model: %s: band %0d has a negative amplitude", path, code);
        band_count[code] = token_count - 5;
        for (int k = 0; k < band_count[code]; k++) begin
          band_freq[code][k] = number(tokens[k + 5], path, "freq_ghz");
          if (band_freq[code][k] <= 0.0)
            $fatal(1, "nesvo_model: %s: band %0d has a frequency at or below 0", path, code);
        end

      end else begin
        $fatal(1, "nesvo_model: %s: unknown token '%s'", path, first);
      end
    end
    $fclose(fd);

    // Completeness
    if (table_points == 0) $fatal(1, "nesvo_model: %s: no vtune line", path);
    if (t90_ns < 0.0) $fatal(1, "nesvo_model: %s: no t90_ns line", path);
    for (int b = 0; b < BANDS; b++) begin
      if (band_count[b] < 0) $fatal(1, "nesvo_model: %s: band %0d missing", path, b);
      if (band_count[b] != table_points)
        $fatal(1, "nesvo_model: %s: band %0d has %0d frequencies for %0d vtune points",
               path, b, band_count[b], table_points);
    end
  endtask

  // PCHIP slopes
  // Interior slopes are the weighted harmonic mean of the two secants (zero at an extremum)
  // and the end slopes are the end secants, which keeps every segment monotone.
  task automatic fit_slopes();
    real h [0:MAX_POINTS-1];
    real secant [0:MAX_POINTS-1];
    real w1, w2;
    int  last;
    last = table_points - 1;
    for (int k = 0; k < last; k++) h[k] = table_vtune[k + 1] - table_vtune[k];
    for (int b = 0; b < BANDS; b++) begin
      for (int k = 0; k < last; k++) secant[k] = (band_freq[b][k + 1] - band_freq[b][k]) / h[k];
      band_slope[b][0] = secant[0];
      band_slope[b][last] = secant[last - 1];
      for (int k = 1; k < last; k++) begin
        if (secant[k - 1] * secant[k] <= 0.0) begin
          band_slope[b][k] = 0.0;
        end else begin
          w1 = 2.0 * h[k] + h[k - 1];
          w2 = h[k] + 2.0 * h[k - 1];
          band_slope[b][k] = (w1 + w2) / (w1 / secant[k - 1] + w2 / secant[k]);
        end
      end
    end
  endtask

  // Frequency in GHz
  function automatic real interpolate(input int b, input real v);
    int  k;
    real h, t, h00, h10, h01, h11;
    if (v <= table_vtune[0]) return band_freq[b][0];
    if (v >= table_vtune[table_points - 1]) return band_freq[b][table_points - 1];
    k = 0;
    while (v > table_vtune[k + 1]) k++;
    h = table_vtune[k + 1] - table_vtune[k];
    t = (v - table_vtune[k]) / h;
    h00 = 2.0 * t ** 3 - 3.0 * t ** 2 + 1.0;
    h10 = t ** 3 - 2.0 * t ** 2 + t;
    h01 = -2.0 * t ** 3 + 3.0 * t ** 2;
    h11 = t ** 3 - t ** 2;
    return h00 * band_freq[b][k] + h10 * h * band_slope[b][k]
         + h01 * band_freq[b][k + 1] + h11 * h * band_slope[b][k + 1];
  endfunction

  // Start-up
  initial begin : load
    string path;
    ckp = 1'b0;
    ckn = 1'b1;
    div64 = 1'b0;
    amplitude = 0.0;
    live = 0;
    clock_on = 0;
    freq_ghz = 0.0;
    amplitude_final = 0.0;
    start_ns = 0.0;
    if (!$value$plusargs("nesvo_table=%s", path))
      $fatal(1, "nesvo_model: no table given (+nesvo_table=PATH)");
    fullrate = $test$plusargs("nesvo_fullrate");
    read_table(path);
    fit_slopes();
    tau_ns = t90_ns / $ln(10.0);
    table_ready = 1;
  end

  // Band, enable and tuning
  // An unknown band or enable stops the oscillator, the same as a dead band.
  always @(vtune, band, en, table_ready) begin
    bit known;
    bit was_live;
    if (table_ready) begin
      known = !$isunknown(band) && !$isunknown(en);
      was_live = live;
      amplitude_final = (known && en) ? band_amplitude[band] : 0.0;
      live = amplitude_final > 0.0;
      if (live && !was_live) start_ns = $realtime;
      freq_ghz = live ? interpolate(band, vtune) : 0.0;
      ->retune;
    end
  end

  // Amplitude rise
  initial begin : ramp
    real age_ns;
    real on_age_ns;
    real wait_ns;
    wait (table_ready);
    on_age_ns = tau_ns * $ln(10.0 / 9.0);
    forever begin
      if (!live) begin
        amplitude = 0.0;
        if (clock_on) begin clock_on = 0; ->clock_change; end
        @(retune);
      end else begin
        age_ns = $realtime - start_ns;
        amplitude = amplitude_final * (1.0 - $exp(-age_ns / tau_ns));
        // Times are rounded to 1 fs, so the 10 % point is taken as reached within 10 fs.
        if (age_ns >= on_age_ns - 1.0e-5 && !clock_on) begin clock_on = 1; ->clock_change; end
        if (age_ns >= 12.0 * tau_ns) begin
          amplitude = amplitude_final;
          @(retune);
        end else begin
          wait_ns = RAMP_STEP_NS;
          if (!clock_on && on_age_ns - age_ns < wait_ns) wait_ns = on_age_ns - age_ns;
          fork
            #(wait_ns);
            @(retune);
          join_any
          disable fork;
        end
      end
    end
  end

  // Clock and divider
  // The phase runs from 0 to 1 over one step (half a tank period, or half a div64 period
  // without +nesvo_fullrate). A retune ends the wait early, so the elapsed part of the step is
  // banked at the old frequency and the rest is taken at the new one.
  initial begin : oscillate
    real phase;
    real step_cycles;
    real used_ghz;
    real begin_ns;
    bit  stepped;
    int  half_cycles;
    phase = 0.0;
    half_cycles = 0;
    wait (table_ready);
    step_cycles = fullrate ? 0.5 : 32.0;
    forever begin
      if (!clock_on || freq_ghz <= 0.0) begin
        @(retune, clock_change);
      end else begin
        used_ghz = freq_ghz;
        begin_ns = $realtime;
        stepped = 0;
        fork
          begin #((1.0 - phase) * step_cycles / used_ghz); stepped = 1; end
          @(retune, clock_change);
        join_any
        disable fork;
        if (stepped) begin
          phase = 0.0;
          if (fullrate) begin
            ckp = !ckp;
            ckn = !ckp;
            half_cycles++;
            if (half_cycles == 64) begin
              half_cycles = 0;
              div64 = !div64;
            end
          end else begin
            div64 = !div64;
          end
        end else begin
          phase += ($realtime - begin_ns) * used_ghz / step_cycles;
          if (phase > 1.0) phase = 1.0;
        end
      end
    end
  end

endmodule
