`timescale 1ns/1ps

module chg_model (
  input  real  vin,
  input  real  bat,
  input  real  gnd,
  input  real  vdd18,
  input  logic range,
  input  real  vctl,
  input  real  vref,
  input  logic vg1,
  input  logic hold = 1'b0,
  output real  ibat,
  output real  iin,
  output logic pre,
  output logic term,
  output logic rch
);

  localparam integer SCALARS = 39;
  localparam integer OFF_POINTS = 14;
  localparam integer KEYS = SCALARS + 3 * OFF_POINTS;
  localparam integer NAME_CHARS = 32;
  localparam integer LINE_CHARS = 256;
  localparam real NAN = 0.0 / 0.0;
  localparam real LN2 = 0.6931471805599453;
  localparam integer SOFT_TICKS = 128;
  localparam real SOFT_FLOOR_V = 0.05;

  // block parameters
  real rset_ohm;
  real iset_vctl_low_v, iset_offset_low_v, iset_vctl_high_v, iset_offset_high_v;
  real iset_cv_offset_v, iset_handover_v;
  real ratio_low, ratio_high, copy_error_low, copy_error_high;
  real ron_low_ohm, ron_high_ohm;
  real cv_vref_v, cv_point_v, cv_level_v, cv_gain, cv_divider_a;
  real release_s, pulloff_s;
  real soft_delay_s, soft_rise_s, soft_vsel_v, soft_fixed_s, soft_knee_v;
  real rev_on_v, rev_off_v, vdd18_on_v;
  real iq_a;
  real pre_tap, pre_offset_v, pre_rise_v, pre_fall_v;
  real rch_fall_v, rch_hysteresis_v;
  real term_tap, term_offset_v, term_hysteresis_v;
  real hold_off_s;
  real off_vin_v [0:OFF_POINTS-1];
  real off_drain_a [0:OFF_POINTS-1];
  real off_iin_a [0:OFF_POINTS-1];

  reg [8*NAME_CHARS-1:0] key_name [0:KEYS-1];
  real key_value [0:KEYS-1];
  reg key_seen [0:KEYS-1];
  reg [8*1024-1:0] path;
  reg loaded = 1'b0;

  // detector, well comparator, soft start and range state
  real release_ns, pulloff_ns, soft_tick_ns;
  real en_rise_ns = 0.0;
  reg en_previous = 1'b0;
  reg soft_done = 1'b1;
  reg soft_tick = 1'b0;
  reg running = 1'b0;
  reg burst = 1'b0;
  reg rev = 1'b1;
  reg en = 1'b0;
  logic range_state = 1'b0;
  logic vg1_previous = 1'bx;
  integer edge_count = 0;
  integer burst_edge = 0;
  integer release_tag = 0;
  integer pulloff_tag = 0;

  // charge cycle comparators and HOLD
  // Each comparator starts asserted when EN rises, so a cell inside a hysteresis band at
  // link-on is taken as below the threshold.
  reg pre_state = 1'b1;
  reg rch_state = 1'b1;
  reg term_state = 1'b1;
  reg hold_cut = 1'b0;
  logic hold_previous = 1'b0;
  real hold_off_ns;
  integer hold_count = 0;
  integer hold_tag = 0;

  function is_nan(input real value);
    is_nan = value != value;
  endfunction

  function real clamp(input real value, input real low, input real high);
    clamp = value < low ? low : (value > high ? high : value);
  endfunction

  function real offset_at(input real v_ctl);
    if (v_ctl <= iset_vctl_low_v)
      offset_at = iset_offset_low_v;
    else if (v_ctl >= iset_vctl_high_v)
      offset_at = iset_offset_high_v;
    else
      offset_at = iset_offset_low_v + (iset_offset_high_v - iset_offset_low_v)
                  * (v_ctl - iset_vctl_low_v) / (iset_vctl_high_v - iset_vctl_low_v);
  endfunction

  // The min-select hands over between its inputs smoothly. A log-sum-exp minimum lies
  // iset_handover_v below both inputs where they meet and joins the lower one far from there.
  function real smooth_min(input real a, input real b);
    real lower, gap, width;
    begin
      lower = a < b ? a : b;
      gap = a < b ? b - a : a - b;
      width = iset_handover_v / LN2;
      if (width <= 0.0)
        smooth_min = lower;
      else
        smooth_min = lower - width * $ln(1.0 + $exp(-gap / width));
    end
  endfunction

  // link-off currents over the input voltage
  function real off_table(input real v_in, input integer which);
    integer i, segment;
    real low, high;
    begin
      segment = 0;
      for (i = 0; i < OFF_POINTS - 1; i = i + 1)
        if (v_in >= off_vin_v[i])
          segment = i;
      if (segment > OFF_POINTS - 2)
        segment = OFF_POINTS - 2;
      low = which == 0 ? off_drain_a[segment] : off_iin_a[segment];
      high = which == 0 ? off_drain_a[segment + 1] : off_iin_a[segment + 1];
      if (v_in <= off_vin_v[0])
        off_table = low;
      else if (v_in >= off_vin_v[OFF_POINTS - 1])
        off_table = high;
      else
        off_table = low + (high - low) * (v_in - off_vin_v[segment])
                    / (off_vin_v[segment + 1] - off_vin_v[segment]);
    end
  endfunction

  // soft start
  // The gate slews at a rate set by the control voltage until the amplifier's first stage
  // saturates at soft_knee_v, so the whole start stretches with 1/min(drive, knee) above
  // a fixed part soft_fixed_s. The drive is floored so that a start into a full cell, which
  // has no drive at all, still ends and stops the soft start clock.
  function real soft_scale(input real drive);
    real v, reference, half;
    begin
      v = drive < soft_knee_v ? drive : soft_knee_v;
      if (v < SOFT_FLOOR_V)
        v = SOFT_FLOOR_V;
      reference = soft_vsel_v < soft_knee_v ? soft_vsel_v : soft_knee_v;
      half = soft_delay_s + 0.5 * soft_rise_s;
      soft_scale = (soft_fixed_s + (half - soft_fixed_s) * reference / v) / half;
    end
  endfunction

  function real smooth_step(input real x);
    if (x <= 0.0)
      smooth_step = 0.0;
    else if (x >= 1.0)
      smooth_step = 1.0;
    else
      smooth_step = x * x * (3.0 - 2.0 * x);
  endfunction

  // parameter file
  function [7:0] first_visible(input [8*LINE_CHARS-1:0] text);
    integer i;
    reg [7:0] c;
    begin
      first_visible = 8'd0;
      for (i = LINE_CHARS - 1; i >= 0; i = i - 1) begin
        c = text[8*i +: 8];
        if (first_visible == 8'd0 && c != 8'd0 && c != 8'd32 && c != 8'd9 && c != 8'd10 && c != 8'd13)
          first_visible = c;
      end
    end
  endfunction

  function integer key_index(input [8*NAME_CHARS-1:0] name);
    integer i;
    begin
      key_index = -1;
      for (i = 0; i < KEYS; i = i + 1)
        if (key_name[i] == name)
          key_index = i;
    end
  endfunction

  function real value_of(input [8*NAME_CHARS-1:0] name);
    integer index;
    begin
      index = key_index(name);
      if (index < 0)
        $fatal(1, "chg_model: no key %0s in the key list", name);
      value_of = key_value[index];
    end
  endfunction

  task require(input ok, input [8*80-1:0] rule);
    if (!ok)
      $fatal(1, "chg_model: %0s: %0s", path, rule);
  endtask

  initial begin : load
    reg [8*LINE_CHARS-1:0] line, rest;
    reg [8*NAME_CHARS-1:0] key;
    reg [7:0] first;
    real value;
    integer fd, count, fields, line_number, index, missing;

    key_name[0] = "rset_ohm";
    key_name[1] = "iset_vctl_low_v";
    key_name[2] = "iset_offset_low_v";
    key_name[3] = "iset_vctl_high_v";
    key_name[4] = "iset_offset_high_v";
    key_name[5] = "iset_cv_offset_v";
    key_name[6] = "iset_handover_v";
    key_name[7] = "ratio_low";
    key_name[8] = "ratio_high";
    key_name[9] = "copy_error_low";
    key_name[10] = "copy_error_high";
    key_name[11] = "ron_low_ohm";
    key_name[12] = "ron_high_ohm";
    key_name[13] = "cv_vref_v";
    key_name[14] = "cv_point_v";
    key_name[15] = "cv_level_v";
    key_name[16] = "cv_gain";
    key_name[17] = "cv_divider_a";
    key_name[18] = "release_s";
    key_name[19] = "pulloff_s";
    key_name[20] = "soft_delay_s";
    key_name[21] = "soft_rise_s";
    key_name[22] = "soft_vsel_v";
    key_name[23] = "soft_fixed_s";
    key_name[24] = "soft_knee_v";
    key_name[25] = "rev_on_v";
    key_name[26] = "rev_off_v";
    key_name[27] = "vdd18_on_v";
    key_name[28] = "iq_a";
    key_name[29] = "pre_tap";
    key_name[30] = "pre_offset_v";
    key_name[31] = "pre_rise_v";
    key_name[32] = "pre_fall_v";
    key_name[33] = "rch_fall_v";
    key_name[34] = "rch_hysteresis_v";
    key_name[35] = "term_tap";
    key_name[36] = "term_offset_v";
    key_name[37] = "term_hysteresis_v";
    key_name[38] = "hold_off_s";
    for (index = 0; index < OFF_POINTS; index = index + 1) begin
      $sformat(key, "off_vin_v_%0d", index);
      key_name[SCALARS + index] = key;
      $sformat(key, "off_drain_a_%0d", index);
      key_name[SCALARS + OFF_POINTS + index] = key;
      $sformat(key, "off_iin_a_%0d", index);
      key_name[SCALARS + 2 * OFF_POINTS + index] = key;
    end
    for (index = 0; index < KEYS; index = index + 1)
      key_seen[index] = 1'b0;

    if (!$value$plusargs("chg_params=%s", path))
      $fatal(1, "chg_model: no +chg_params=PATH plusarg");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "chg_model: cannot open parameter file %0s", path);

    // key value lines
    line_number = 0;
    count = $fgets(line, fd);
    while (count > 0) begin
      line_number = line_number + 1;
      if (count >= LINE_CHARS && line[7:0] != 8'd10)
        $fatal(1, "chg_model: %0s line %0d: longer than %0d characters", path, line_number, LINE_CHARS - 1);
      first = first_visible(line);
      if (first != 8'd0 && first != "#") begin
        rest = 0;
        fields = $sscanf(line, "%s %f %s", key, value, rest);
        if (!(fields == 2 || (fields == 3 && first_visible(rest) == "#")) || is_nan(value - value))
          $fatal(1, "chg_model: %0s line %0d: not a key and a number", path, line_number);
        index = key_index(key);
        if (index < 0)
          $fatal(1, "chg_model: %0s line %0d: unknown key %0s", path, line_number, key);
        if (key_seen[index])
          $fatal(1, "chg_model: %0s line %0d: repeated key %0s", path, line_number, key);
        key_seen[index] = 1'b1;
        key_value[index] = value;
      end
      count = $fgets(line, fd);
    end
    $fclose(fd);

    missing = 0;
    for (index = 0; index < KEYS; index = index + 1)
      if (!key_seen[index]) begin
        $display("chg_model: %0s: missing key %0s", path, key_name[index]);
        missing = missing + 1;
      end
    if (missing > 0)
      $fatal(1, "chg_model: %0s: %0d missing keys", path, missing);

    rset_ohm = value_of("rset_ohm");
    iset_vctl_low_v = value_of("iset_vctl_low_v");
    iset_offset_low_v = value_of("iset_offset_low_v");
    iset_vctl_high_v = value_of("iset_vctl_high_v");
    iset_offset_high_v = value_of("iset_offset_high_v");
    iset_cv_offset_v = value_of("iset_cv_offset_v");
    iset_handover_v = value_of("iset_handover_v");
    ratio_low = value_of("ratio_low");
    ratio_high = value_of("ratio_high");
    copy_error_low = value_of("copy_error_low");
    copy_error_high = value_of("copy_error_high");
    ron_low_ohm = value_of("ron_low_ohm");
    ron_high_ohm = value_of("ron_high_ohm");
    cv_vref_v = value_of("cv_vref_v");
    cv_point_v = value_of("cv_point_v");
    cv_level_v = value_of("cv_level_v");
    cv_gain = value_of("cv_gain");
    cv_divider_a = value_of("cv_divider_a");
    release_s = value_of("release_s");
    pulloff_s = value_of("pulloff_s");
    soft_delay_s = value_of("soft_delay_s");
    soft_rise_s = value_of("soft_rise_s");
    soft_vsel_v = value_of("soft_vsel_v");
    soft_fixed_s = value_of("soft_fixed_s");
    soft_knee_v = value_of("soft_knee_v");
    rev_on_v = value_of("rev_on_v");
    rev_off_v = value_of("rev_off_v");
    vdd18_on_v = value_of("vdd18_on_v");
    iq_a = value_of("iq_a");
    pre_tap = value_of("pre_tap");
    pre_offset_v = value_of("pre_offset_v");
    pre_rise_v = value_of("pre_rise_v");
    pre_fall_v = value_of("pre_fall_v");
    rch_fall_v = value_of("rch_fall_v");
    rch_hysteresis_v = value_of("rch_hysteresis_v");
    term_tap = value_of("term_tap");
    term_offset_v = value_of("term_offset_v");
    term_hysteresis_v = value_of("term_hysteresis_v");
    hold_off_s = value_of("hold_off_s");
    for (index = 0; index < OFF_POINTS; index = index + 1) begin
      off_vin_v[index] = key_value[SCALARS + index];
      off_drain_a[index] = key_value[SCALARS + OFF_POINTS + index];
      off_iin_a[index] = key_value[SCALARS + 2 * OFF_POINTS + index];
    end

    // values the equations need
    require(rset_ohm > 0.0, "rset_ohm must be positive");
    require(iset_vctl_high_v > iset_vctl_low_v, "iset_vctl_high_v must lie above iset_vctl_low_v");
    require(ratio_low > 0.0 && ratio_high > 0.0, "ratios must be positive");
    require(copy_error_low > -1.0 && copy_error_high > -1.0, "copy errors must lie above -1");
    require(ron_low_ohm > 0.0 && ron_high_ohm > 0.0, "on-resistances must be positive");
    require(cv_vref_v > 0.0, "cv_vref_v must be positive");
    require(cv_gain > 0.0, "cv_gain must be positive");
    require(release_s >= 0.0 && pulloff_s > 0.0, "release_s must not be negative and pulloff_s must be positive");
    require(rev_off_v > rev_on_v, "rev_off_v must lie above rev_on_v");
    require(iset_handover_v >= 0.0, "iset_handover_v must not be negative");
    require(soft_delay_s >= 0.0 && soft_rise_s > 0.0, "soft_delay_s must not be negative and soft_rise_s must be positive");
    require(soft_vsel_v > 0.0 && soft_knee_v > 0.0, "soft_vsel_v and soft_knee_v must be positive");
    require(soft_fixed_s < soft_delay_s + 0.5 * soft_rise_s, "soft_fixed_s must lie below the half-current time");
    require(pre_tap > 0.0 && pre_tap < 1.0, "pre_tap must lie between 0 and 1");
    require(pre_rise_v > pre_fall_v && pre_fall_v > 0.0, "pre_rise_v must lie above pre_fall_v, and both above 0 V");
    require(rch_fall_v > 0.0 && rch_hysteresis_v >= 0.0, "rch_fall_v must be positive and rch_hysteresis_v not negative");
    require(term_tap > 0.0 && term_tap < 1.0, "term_tap must lie between 0 and 1");
    require(term_hysteresis_v >= 0.0, "term_hysteresis_v must not be negative");
    require(hold_off_s >= 0.0, "hold_off_s must not be negative");
    for (index = 1; index < OFF_POINTS; index = index + 1)
      require(off_vin_v[index] > off_vin_v[index - 1], "off_vin_v must rise from point to point");

    release_ns = 1.0e9 * release_s;
    pulloff_ns = 1.0e9 * pulloff_s;
    soft_tick_ns = 1.0e9 * soft_rise_s / SOFT_TICKS;
    hold_off_ns = 1.0e9 * hold_off_s;
    loaded = 1'b1;
  end

  // link detector
  // Every rising edge schedules its own pull-off event and only the event of the latest
  // edge turns the link off, so the model needs no periodic event.
  always @(vg1) begin
    if (loaded && vg1_previous === 1'b0 && vg1 === 1'b1) begin
      edge_count = edge_count + 1;
      if (!burst) begin
        burst = 1'b1;
        burst_edge = edge_count;
        release_tag <= #(release_ns) edge_count;
      end
      pulloff_tag <= #(pulloff_ns) edge_count;
    end
    vg1_previous = vg1;
  end

  always @(release_tag)
    if (burst && release_tag == burst_edge)
      running = 1'b1;

  always @(pulloff_tag)
    if (pulloff_tag == edge_count) begin
      burst = 1'b0;
      running = 1'b0;
    end

  // HOLD cuts the current hold_off_s after its latest rise
  always @(hold_tag)
    if (hold === 1'b1 && hold_tag == hold_count)
      hold_cut = 1'b1;

  // soft start clock, runs only while the current rises
  always begin
    wait (loaded && en && !soft_done);
    #(soft_tick_ns) soft_tick = !soft_tick;
  end

  task unknown_flags;
    begin
      pre = 1'bx;
      rch = 1'bx;
      term = 1'bx;
    end
  endtask

  // currents
  task evaluate;
    real v_in, v_bat, v_ctl, v_ref, vcvl, vset, drive, ratio, copy_error, ron, icc, ipass, progress;
    real scale, sense, term_level;
    begin
      // HOLD, whose fall restarts the soft start as a rise of EN does
      if (hold === 1'b1 && hold_previous !== 1'b1) begin
        hold_count = hold_count + 1;
        hold_tag <= #(hold_off_ns) hold_count;
      end
      if (hold !== 1'b1)
        hold_cut = 1'b0;
      if (hold === 1'b0 && hold_previous !== 1'b0 && en) begin
        en_rise_ns = $realtime;
        soft_done = 1'b0;
      end
      hold_previous = hold;

      if (is_nan(vin) || is_nan(bat) || is_nan(gnd) || is_nan(vdd18) || is_nan(vctl) || is_nan(vref)) begin
        ibat = NAN;
        iin = NAN;
        unknown_flags;
      end else begin
        if (vin - bat < rev_on_v)
          rev = 1'b1;
        else if (vin - bat > rev_off_v)
          rev = 1'b0;
        en = running && !rev;
        if (en && !en_previous) begin
          en_rise_ns = $realtime;
          soft_done = 1'b0;
        end
        en_previous = en;

        // VDDOK returns the range to low while VDD18 lies below its threshold.
        if (!en)
          range_state = 1'b0;
        else if (vdd18 - gnd > vdd18_on_v)
          range_state = range;
        else
          range_state = 1'b0;

        if (running && vg1 !== 1'b0 && vg1 !== 1'b1) begin
          ibat = NAN;
          iin = NAN;
          unknown_flags;
        end else if (!en) begin
          ibat = -off_table(vin - gnd, 0);
          iin = off_table(vin - gnd, 1);
          pre_state = 1'b1;
          rch_state = 1'b1;
          term_state = 1'b1;
          pre = 1'b0;
          rch = 1'b0;
          term = 1'b0;
        end else if ((range_state !== 1'b0 && range_state !== 1'b1) || (hold !== 1'b0 && hold !== 1'b1)) begin
          ibat = NAN;
          iin = NAN;
          unknown_flags;
        end else begin
          v_in = vin - gnd;
          v_bat = bat - gnd;
          v_ctl = vctl - gnd;
          v_ref = vref - gnd;
          ratio = range_state ? ratio_high : ratio_low;
          copy_error = range_state ? copy_error_high : copy_error_low;
          ron = range_state ? ron_high_ohm : ron_low_ohm;

          // cell thresholds, which scale with VREF
          scale = v_ref / cv_vref_v;
          if (v_bat < pre_fall_v * scale)
            pre_state = 1'b1;
          else if (v_bat > pre_rise_v * scale)
            pre_state = 1'b0;
          if (v_bat < rch_fall_v * scale)
            rch_state = 1'b1;
          else if (v_bat > (rch_fall_v + rch_hysteresis_v) * scale)
            rch_state = 1'b0;

          // Below about 1.5 V of cell the equaliser has lost its input range and the current
          // is not accurate, but it stays below the set current: the model gives it the
          // precharge current all the same.
          vset = pre_state ? pre_tap * v_ctl + pre_offset_v : v_ctl;

          // each input carries its own offset, and the current is clamped only after them
          vcvl = clamp(cv_level_v + cv_gain * (cv_point_v * v_ref / cv_vref_v - v_bat), 0.0, v_in);
          drive = smooth_min(vset + offset_at(vset), vcvl + iset_cv_offset_v);
          icc = ratio * drive / rset_ohm * (1.0 + copy_error);
          if (icc < 0.0)
            icc = 0.0;

          // once the start has ended, a later change of the drive does not bring it back
          if (!soft_done) begin
            progress = (1.0e-9 * ($realtime - en_rise_ns) / soft_scale(drive) - soft_delay_s) / soft_rise_s;
            if (progress >= 1.0)
              soft_done = 1'b1;
            icc = icc * smooth_step(progress);
          end

          ipass = (v_in - v_bat > 0.0 ? v_in - v_bat : 0.0) / ron;
          if (icc < ipass)
            ipass = icc;
          if (hold_cut)
            ipass = 0.0;

          // termination, sense voltage against the VCTL tap
          sense = ipass * rset_ohm / (ratio * (1.0 + copy_error));
          term_level = term_tap * v_ctl + term_offset_v;
          if (sense < term_level)
            term_state = 1'b1;
          else if (sense > term_level + term_hysteresis_v)
            term_state = 1'b0;
          pre = pre_state;
          rch = rch_state;
          term = term_state;

          ibat = ipass - cv_divider_a;
          iin = ipass * (1.0 + 1.0 / (ratio * (1.0 + copy_error))) + iq_a;
        end
      end
    end
  endtask

  always @(vin, bat, gnd, vdd18, range, vctl, vref, vg1, hold, hold_cut, running, loaded, soft_tick)
    if (loaded)
      evaluate;

endmodule
