// -----------------------------------------------------------------------------
// redac_model.sv  Real-number model of the analog macro
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module redac_model (
  input  logic DRVH,
  input  logic DRVL,
  input  logic PREG,
  input  logic PRER,
  input  logic TRK,
  input  logic HLD,
  input  logic CSMP,
  input  logic CMPCLK,
  input  logic PDA,
  input  logic OEN,
  input  logic XCH,
  output logic CMPQ
);

  // ===========================================================================
  // Parameters
  // ===========================================================================
  // Volts, seconds, amperes and farads, one `name value` line each in the file
  // named by +model_params. Every name must be given exactly once.

  real vref;
  real tau0_h, tau0_l, tau1, par_ratio, t_lag, t_gap;
  real leak_0, leak_1, c_net;
  real tau_preg, tau_prer, prer_residue;
  real bin_ratio, vos_track, vos_hold, out_floor, droop_0, droop_1;
  real cal_gain, comp_offset, comp_noise_rms, comp_kick;

  localparam int PARAMETER_COUNT = 23;

  string parameter_names [PARAMETER_COUNT] = '{
    "vref", "tau0_h", "tau0_l", "tau1", "par_ratio", "t_lag", "t_gap",
    "leak_0", "leak_1", "c_net", "tau_preg", "tau_prer", "prer_residue",
    "bin_ratio", "vos_track", "vos_hold", "out_floor", "droop_0", "droop_1",
    "cal_gain", "comp_offset", "comp_noise_rms", "comp_kick"};

  function automatic bit set_parameter(input string name, input real value);
    case (name)
      "vref":           vref           = value;
      "tau0_h":         tau0_h         = value;
      "tau0_l":         tau0_l         = value;
      "tau1":           tau1           = value;
      "par_ratio":      par_ratio      = value;
      "t_lag":          t_lag          = value;
      "t_gap":          t_gap          = value;
      "leak_0":         leak_0         = value;
      "leak_1":         leak_1         = value;
      "c_net":          c_net          = value;
      "tau_preg":       tau_preg       = value;
      "tau_prer":       tau_prer       = value;
      "prer_residue":   prer_residue   = value;
      "bin_ratio":      bin_ratio      = value;
      "vos_track":      vos_track      = value;
      "vos_hold":       vos_hold       = value;
      "out_floor":      out_floor      = value;
      "droop_0":        droop_0        = value;
      "droop_1":        droop_1        = value;
      "cal_gain":       cal_gain       = value;
      "comp_offset":    comp_offset    = value;
      "comp_noise_rms": comp_noise_rms = value;
      "comp_kick":      comp_kick      = value;
      default:          return 1'b0;
    endcase
    return 1'b1;
  endfunction

  // Whitespace-separated words of a line, up to a # comment
  function automatic void split_words(input string line, ref string words [$]);
    string word;
    byte   character;
    words.delete();
    word = "";
    for (int i = 0; i < line.len(); i++) begin
      character = line.getc(i);
      if (character == "#")
        break;
      if (character == " " || character == "\t" || character == "\n" || character == "\r") begin
        if (word.len() > 0) words.push_back(word);
        word = "";
      end else begin
        word = {word, string'(character)};
      end
    end
    if (word.len() > 0)
      words.push_back(word);
  endfunction

  // Decimal number with an optional exponent, such as -5.7e-3
  function automatic bit is_number(input string word);
    int i, digits;
    i = 0;
    digits = 0;
    if (i < word.len() && (word.getc(i) == "+" || word.getc(i) == "-")) i++;
    while (i < word.len() && word.getc(i) >= "0" && word.getc(i) <= "9") begin i++; digits++; end
    if (i < word.len() && word.getc(i) == ".") begin
      i++;
      while (i < word.len() && word.getc(i) >= "0" && word.getc(i) <= "9") begin i++; digits++; end
    end
    if (digits == 0)
      return 1'b0;
    if (i < word.len() && (word.getc(i) == "e" || word.getc(i) == "E")) begin
      i++;
      if (i < word.len() && (word.getc(i) == "+" || word.getc(i) == "-")) i++;
      digits = 0;
      while (i < word.len() && word.getc(i) >= "0" && word.getc(i) <= "9") begin i++; digits++; end
      if (digits == 0)
        return 1'b0;
    end
    return i == word.len();
  endfunction

  task automatic load_parameters();
    string path, line, words [$];
    int    file, number;
    bit    seen [string];

    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "redac_model: no parameter file, give +model_params=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "redac_model: cannot open %s", path);

    number = 0;
    while ($fgets(line, file) > 0) begin
      number++;
      split_words(line, words);
      if (words.size() == 0)
        continue;
      if (words.size() != 2 || !is_number(words[1]))
        $fatal(1, "redac_model: %s line %0d is not `name value`", path, number);
      if (seen.exists(words[0]))
        $fatal(1, "redac_model: %s line %0d repeats %s", path, number, words[0]);
      if (!set_parameter(words[0], words[1].atoreal()))
        $fatal(1, "redac_model: %s line %0d names unknown parameter %s", path, number, words[0]);
      seen[words[0]] = 1'b1;
    end
    $fclose(file);

    foreach (parameter_names[i])
      if (!seen.exists(parameter_names[i]))
        $fatal(1, "redac_model: %s gives no %s", path, parameter_names[i]);

    // Divisors
    if (tau0_h <= 0.0 || tau0_l <= 0.0 || tau1 <= 0.0 || tau_preg <= 0.0 ||
        tau_prer <= 0.0 || c_net <= 0.0 || t_gap < 0.0 || t_lag < 0.0)
      $fatal(1, "redac_model: %s has a time constant, gap or capacitance out of range", path);
  endtask

  // ===========================================================================
  // Decision noise
  // ===========================================================================
  // splitmix64 seeded by +seed, so that a run repeats exactly

  longint unsigned noise_state;

  function automatic real uniform();
    longint unsigned z;
    noise_state = noise_state + 64'h9E3779B97F4A7C15;
    z = noise_state;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    z = z ^ (z >> 31);
    return (real'(z >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real normal();
    real radius, angle;
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle  = 2.0 * 3.14159265358979323846 * uniform();
    return radius * $cos(angle);
  endfunction

  // ===========================================================================
  // State
  // ===========================================================================

  typedef enum logic [1:0] {RELEASED, LOW, HIGH} drive_t;

  real nrc        = 0.0;  // network, far node of the resistor
  real p          = 0.0;  // mean voltage of the resistor body
  real bin        = 0.0;
  real ch         = 0.0;
  real out_buffer = 0.0;
  real out        = 0.0;
  real vcal       = 0.0;
  real vcal_prev  = 0.0;

  // Network just after the last release
  real nrc_release = 0.0;

  drive_t  drive      = RELEASED;
  drive_t  drive_pins = RELEASED;
  realtime gap_end  = 0.0;
  realtime last_time = 0.0;

  logic preg_q, prer_q, trk_q, hld_q, csmp_q, cmpclk_q, pda_q, oen_q, xch_q;

  bit loaded = 1'b0;

  function automatic real seconds(input realtime interval);
    return interval * 1.0e-9;
  endfunction

  // v(t) for dv/dt = source - rate v, exact also for a rate near zero
  function automatic real relax(input real v, input real rate, input real source, input real dt);
    real x, weight;
    x = rate * dt;
    if (x > -1.0e-6 && x < 1.0e-6)
      weight = dt * (1.0 - x / 2.0 + x * x / 6.0);
    else
      weight = (1.0 - $exp(-x)) / rate;
    return v * $exp(-x) + source * weight;
  endfunction

  // ===========================================================================
  // Network over one interval
  // ===========================================================================
  // NRC obeys dv/dt = source - rate v with the driver as NRC sees it t_lag
  // late, the presets and the leakage. While the pins drive, the body relaxes
  // toward (u + v(t)) / 2 with tau1, u taken from the pins, and
  // with v(t) = settled + (v0 - settled) exp(-rate t) its closed form is
  //   p(t) = p_inf + (p0 - p_inf) exp(-b t) + s (exp(-rate t) - exp(-b t)) / (b - rate)

  function automatic void advance_network(input drive_t state, input drive_t pins, input real dt);
    real u, tau0, rate, source, settled, u_body;
    real body_rate, body_source, body_settled, swing, body_decay;

    if (dt <= 0.0)
      return;

    rate        = -leak_1 / c_net;
    source      =  leak_0 / c_net;
    body_rate   = 0.0;
    body_source = 0.0;
    u           = 0.0;

    if (state != RELEASED) begin
      u       = (state == HIGH) ? vref : 0.0;
      tau0    = (state == HIGH) ? tau0_h : tau0_l;
      rate   += 1.0 / tau0;
      source += u / tau0;
    end
    if (preg_q) begin
      rate      += 1.0 / tau_preg;
      body_rate += 1.0 / tau_preg;
    end
    if (prer_q) begin
      rate        += 1.0 / tau_prer;
      source      += vref / tau_prer;
      body_rate   += 1.0 / tau_prer;
      body_source += vref / tau_prer;
    end

    // The body is driven from the pins and only NRC lags, so in the first
    // t_lag of a drive from release NRC is taken as still
    if (pins != RELEASED) begin
      u_body = (pins == HIGH) ? vref : 0.0;
      if (state != RELEASED) begin
        settled = source / rate;
        swing   = (nrc - settled) / (2.0 * tau1);
      end else begin
        settled = nrc;
        swing   = 0.0;
      end
      body_rate   += 1.0 / tau1;
      body_source += (u_body + settled) / (2.0 * tau1);
      body_settled = body_source / body_rate;
      body_decay   = $exp(-body_rate * dt);
      if (body_rate - rate > 1.0e-9 * body_rate)
        p = body_settled + (p - body_settled) * body_decay +
            swing * ($exp(-rate * dt) - body_decay) / (body_rate - rate);
      else
        p = body_settled + (p - body_settled) * body_decay + swing * dt * body_decay;
    end else if (body_rate > 0.0) begin
      p = relax(p, body_rate, body_source, dt);
    end

    nrc = relax(nrc, rate, source, dt);
  endfunction

  // ===========================================================================
  // Sample-hold, buffer and output over one interval
  // ===========================================================================

  function automatic void advance_output(input real dt);
    real offset;
    offset = xch_q ? vos_hold : vos_track;

    if (trk_q) begin
      bin        = nrc;
      out_buffer = (bin + offset > out_floor) ? bin + offset : out_floor;
      ch         = out_buffer;
    end else begin
      ch = relax(ch, -droop_1, droop_0, dt);
      if (hld_q)
        bin = ch;
      out_buffer = (bin + offset > out_floor) ? bin + offset : out_floor;
    end

    if (oen_q)
      out = out_buffer;
  endfunction

  function automatic void power_down_state();
    nrc        = 0.0;
    p          = 0.0;
    bin        = 0.0;
    ch         = 0.0;
    out_buffer = 0.0;
    out        = 0.0;
  endfunction

  // Everything up to `now` under the controls of the last event
  function automatic void advance_to(input realtime now);
    realtime gap_stop;

    if (now <= last_time)
      return;

    if (pda_q) begin
      power_down_state();
    end else begin
      // The break-before-make gap leaves the network released
      if (gap_end > last_time) begin
        gap_stop = (now < gap_end) ? now : gap_end;
        advance_network(RELEASED, RELEASED, seconds(gap_stop - last_time));
        advance_network(drive, drive_pins, seconds(now - gap_stop));
      end else begin
        advance_network(drive, drive_pins, seconds(now - last_time));
      end
      advance_output(seconds(now - last_time));
      if (csmp_q)
        vcal = cal_gain * nrc + (1.0 - cal_gain) * vcal_prev;
    end

    last_time = now;
  endfunction

  // Bring the observables to the present, for a testbench that reads them
  function automatic void sync();
    advance_to($realtime);
  endfunction

  // ===========================================================================
  // Control events
  // ===========================================================================

  function automatic void apply_controls(input realtime now);
    drive_t next_drive;

    advance_to(now);

    // Driver, as NRC sees it t_lag after the pins. A release stops the drive
    // current at once, so it is taken from the pins.
    if (DRVH && DRVL)
      $error("redac_model: DRVH and DRVL both high at %0t", $realtime);
    drive_pins = DRVH ? HIGH : DRVL ? LOW : RELEASED;
    if (!DRVH && !DRVL)
      next_drive = RELEASED;
    else
      next_drive = (drvh_late && !drvl_late) ? HIGH : (drvl_late && !drvh_late) ? LOW : RELEASED;

    if (next_drive != drive) begin
      if (next_drive == RELEASED) begin
        // Release: the body shares its charge with the network
        if (!pda_q) begin
          nrc          = nrc + par_ratio * (p - nrc);
          p            = nrc;
          nrc_release  = nrc;
        end
      end else if (drive != RELEASED) begin
        // A gap this short leaves the body charge in place
        gap_end = now + t_gap * 1.0e9;
      end
      drive = next_drive;
    end

    // Presets
    if (prer_q && !PRER && !PDA)
      nrc = nrc + prer_residue;

    // Track: the buffer input shares its charge with the network
    if (TRK && !trk_q && !HLD && !PDA)
      nrc = nrc + bin_ratio * (bin - nrc);

    // Comparator
    if (CSMP && !csmp_q)
      vcal_prev = vcal;
    if (CMPCLK && !cmpclk_q && !PDA) begin
      CMPQ = (nrc - vcal + comp_offset + comp_noise_rms * normal() > 0.0);
      nrc  = nrc + comp_kick;
    end

    preg_q   = PREG;
    prer_q   = PRER;
    trk_q    = TRK;
    hld_q    = HLD;
    csmp_q   = CSMP;
    cmpclk_q = CMPCLK;
    oen_q    = OEN;
    xch_q    = XCH;
    pda_q    = PDA;

    if (pda_q) begin
      power_down_state();
      CMPQ = 1'b0;
    end else begin
      advance_output(0.0);
      if (csmp_q)
        vcal = cal_gain * nrc + (1.0 - cal_gain) * vcal_prev;
    end
  endfunction

  // Controls that change within one time step are taken together, 1 ps later.
  // The delay is the same for every edge, so every interval keeps its length.
  localparam realtime SETTLE = 0.001;

  // NRC is the far end of the resistor, so it follows a change of drive late by
  // about the charging time of the resistor body. Each edge is carried over on
  // its own, so edges closer than t_lag keep their order and spacing. Between
  // bits this only shifts the bits, but it shortens the low drive of Tdel.
  logic    drvh_late = 1'b0;
  logic    drvl_late = 1'b0;
  realtime lag_ns;

  always @(DRVH) drvh_late <= #(lag_ns) DRVH;
  always @(DRVL) drvl_late <= #(lag_ns) DRVL;

  logic [12:0] controls;
  assign controls = {DRVH, DRVL, drvh_late, drvl_late, PREG, PRER, TRK, HLD, CSMP, CMPCLK, PDA, OEN, XCH};

  initial begin
    int seed;
    CMPQ = 1'b0;
    load_parameters();
    lag_ns = t_lag * 1.0e9;
    seed = 1;
    void'($value$plusargs("seed=%d", seed));
    noise_state = longint'(seed);

    preg_q   = PREG;
    prer_q   = PRER;
    trk_q    = TRK;
    hld_q    = HLD;
    csmp_q   = CSMP;
    cmpclk_q = CMPCLK;
    oen_q    = OEN;
    xch_q    = XCH;
    pda_q    = PDA;
    last_time = $realtime;
    loaded    = 1'b1;

    forever begin
      @(controls);
      #(SETTLE);
      apply_controls($realtime - SETTLE);
    end
  end

endmodule
