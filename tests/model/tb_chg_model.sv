`timescale 1ns/1ps

module tb_chg_model;

  localparam real PERIOD = 73.75;
  localparam real NAN = 0.0 / 0.0;
  localparam integer OFF_POINTS = 14;
  localparam integer SOFT_TICKS = 128;
  localparam real SOFT_FLOOR_V = 0.05;

  real vin, bat, gnd, vdd18, vctl, vref;
  real ibat, iin;
  logic range_pin, vg1, hold_pin;
  logic pre_pin, term_pin, rch_pin;

  chg_model dut (
    .vin(vin), .bat(bat), .gnd(gnd), .vdd18(vdd18), .range(range_pin),
    .vctl(vctl), .vref(vref), .vg1(vg1), .hold(hold_pin), .ibat(ibat), .iin(iin),
    .pre(pre_pin), .term(term_pin), .rch(rch_pin)
  );

  // parameters, read from the same file as the model
  reg [8*1024-1:0] path;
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
  real release_ns, pulloff_ns, tick_ns, hold_off_ns;
  integer mismatches = 0;

  task read_param(input [8*32-1:0] name, output real value);
    reg [8*256-1:0] line;
    reg [8*32-1:0] key;
    real number;
    integer fd, count, fields, found;
    begin
      found = 0;
      fd = $fopen(path, "r");
      if (fd == 0)
        $fatal(1, "tb_chg_model: cannot open %0s", path);
      count = $fgets(line, fd);
      while (count > 0) begin
        fields = $sscanf(line, "%s %f", key, number);
        if (fields == 2 && key == name) begin
          value = number;
          found = found + 1;
        end
        count = $fgets(line, fd);
      end
      $fclose(fd);
      if (found != 1)
        $fatal(1, "tb_chg_model: %0s holds %0d values of %0s", path, found, name);
    end
  endtask

  task same(input [8*32-1:0] name, input real bench, input real model);
    if (!(bench == model)) begin
      $display("tb_chg_model: the model read %0s as %.9e, the bench as %.9e", name, model, bench);
      mismatches = mismatches + 1;
    end
  endtask

  // expected currents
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

  // log-sum-exp minimum, handover depth below both inputs where they meet
  function real lower_of(input real a, input real b);
    real width;
    begin
      width = iset_handover_v / $ln(2.0);
      if (width <= 0.0)
        lower_of = a < b ? a : b;
      else
        lower_of = -width * $ln($exp(-a / width) + $exp(-b / width));
    end
  endfunction

  function real ratio_of(input high);
    ratio_of = high ? ratio_high : ratio_low;
  endfunction

  function real copy_of(input high);
    copy_of = high ? copy_error_high : copy_error_low;
  endfunction

  function real drive_of(input real v_in, input real v_bat, input real v_ctl, input real v_ref);
    real vcvl;
    begin
      vcvl = clamp(cv_level_v + cv_gain * (cv_point_v * v_ref / cv_vref_v - v_bat), 0.0, v_in);
      drive_of = lower_of(v_ctl + offset_at(v_ctl), vcvl + iset_cv_offset_v);
    end
  endfunction

  function real pass_current(input high, input real v_in, input real v_bat, input real v_ctl, input real v_ref);
    real icc, limit;
    begin
      icc = ratio_of(high) * drive_of(v_in, v_bat, v_ctl, v_ref) / rset_ohm * (1.0 + copy_of(high));
      if (icc < 0.0)
        icc = 0.0;
      limit = (v_in - v_bat > 0.0 ? v_in - v_bat : 0.0) / (high ? ron_high_ohm : ron_low_ohm);
      pass_current = icc < limit ? icc : limit;
    end
  endfunction

  function real on_ibat(input high, input real v_in, input real v_bat, input real v_ctl, input real v_ref);
    on_ibat = pass_current(high, v_in, v_bat, v_ctl, v_ref) - cv_divider_a;
  endfunction

  function real on_iin(input high, input real v_in, input real v_bat, input real v_ctl, input real v_ref);
    on_iin = pass_current(high, v_in, v_bat, v_ctl, v_ref) * (1.0 + 1.0 / (ratio_of(high) * (1.0 + copy_of(high)))) + iq_a;
  endfunction

  // charge cycle
  function real pre_vset(input real v_ctl);
    pre_vset = pre_tap * v_ctl + pre_offset_v;
  endfunction

  function real sense_of(input high, input real v_in, input real v_bat, input real v_ctl, input real v_ref);
    sense_of = pass_current(high, v_in, v_bat, v_ctl, v_ref) * rset_ohm / (ratio_of(high) * (1.0 + copy_of(high)));
  endfunction

  // cell voltage in cv at which the sense voltage is target, found on the falling side
  function real bat_for_sense(input high, input real v_in, input real v_ctl, input real v_ref, input real target);
    real low, top, middle;
    integer i;
    begin
      low = cv_point_v * v_ref / cv_vref_v - 0.5;
      top = cv_point_v * v_ref / cv_vref_v + 0.5;
      for (i = 0; i < 80; i = i + 1) begin
        middle = 0.5 * (low + top);
        if (sense_of(high, v_in, middle, v_ctl, v_ref) > target)
          low = middle;
        else
          top = middle;
      end
      bat_for_sense = 0.5 * (low + top);
    end
  endfunction

  // soft start: half-current time t0 + K / min(drive, knee), which passes the fit point
  function real soft_half_s(input real drive);
    real v, reference, fit_half;
    begin
      v = clamp(drive, SOFT_FLOOR_V, soft_knee_v);
      reference = soft_vsel_v < soft_knee_v ? soft_vsel_v : soft_knee_v;
      fit_half = soft_delay_s + 0.5 * soft_rise_s;
      soft_half_s = soft_fixed_s + (fit_half - soft_fixed_s) * reference / v;
    end
  endfunction

  // time after EN at which the current passes a share of its final value
  function real soft_time_ns(input real drive, input real share);
    real scale, x, low, high;
    integer i;
    begin
      scale = soft_half_s(drive) / (soft_delay_s + 0.5 * soft_rise_s);
      low = 0.0;
      high = 1.0;
      for (i = 0; i < 60; i = i + 1) begin
        x = 0.5 * (low + high);
        if (x * x * (3.0 - 2.0 * x) < share)
          low = x;
        else
          high = x;
      end
      soft_time_ns = 1.0e9 * scale * (soft_delay_s + x * soft_rise_s);
    end
  endfunction

  function real off_value(input real v_in, input drain);
    integer i;
    real share;
    begin
      if (v_in <= off_vin_v[0])
        off_value = drain ? off_drain_a[0] : off_iin_a[0];
      else if (v_in >= off_vin_v[OFF_POINTS - 1])
        off_value = drain ? off_drain_a[OFF_POINTS - 1] : off_iin_a[OFF_POINTS - 1];
      else
        for (i = 0; i < OFF_POINTS - 1; i = i + 1)
          if (v_in >= off_vin_v[i] && v_in < off_vin_v[i + 1]) begin
            share = (v_in - off_vin_v[i]) / (off_vin_v[i + 1] - off_vin_v[i]);
            off_value = drain ? off_drain_a[i] + share * (off_drain_a[i + 1] - off_drain_a[i])
                              : off_iin_a[i] + share * (off_iin_a[i + 1] - off_iin_a[i]);
          end
    end
  endfunction

  // checks
  integer checks = 0;
  integer failures = 0;

  task check_close(input [8*40-1:0] name, input real got, input real want, input real tolerance);
    begin
      checks = checks + 1;
      if ((got - want <= tolerance * (want < 0.0 ? -want : want) + 1.0e-15)
          && (want - got <= tolerance * (want < 0.0 ? -want : want) + 1.0e-15))
        $display("PASS %0s: %.9e, expected %.9e", name, got, want);
      else begin
        $display("FAIL %0s: %.9e, expected %.9e within %.1e", name, got, want, tolerance);
        failures = failures + 1;
      end
    end
  endtask

  task check_time(input [8*40-1:0] name, input real got, input real want);
    begin
      checks = checks + 1;
      if (got - want <= 1.0 && want - got <= 1.0)
        $display("PASS %0s: %.3f ns, expected %.3f ns", name, got, want);
      else begin
        $display("FAIL %0s: %.3f ns, expected %.3f ns within 1 ns", name, got, want);
        failures = failures + 1;
      end
    end
  endtask

  // a time that the model reaches on its soft-start clock, at most one tick late
  task check_tick(input [8*40-1:0] name, input real got, input real want);
    begin
      checks = checks + 1;
      if (got >= want - 1.0e-3 && got <= want + tick_ns + 1.0e-3)
        $display("PASS %0s: %.3f ns, expected %.3f ns plus at most one tick", name, got, want);
      else begin
        $display("FAIL %0s: %.3f ns, expected %.3f ns plus at most one tick of %.3f ns", name, got, want, tick_ns);
        failures = failures + 1;
      end
    end
  endtask

  task check_flag(input [8*40-1:0] name, input logic got, input logic want);
    begin
      checks = checks + 1;
      if (got === want)
        $display("PASS %0s: %b", name, got);
      else begin
        $display("FAIL %0s: %b, expected %b", name, got, want);
        failures = failures + 1;
      end
    end
  endtask

  task check_flags_low(input [8*40-1:0] name);
    begin
      checks = checks + 1;
      if (pre_pin === 1'b0 && term_pin === 1'b0 && rch_pin === 1'b0)
        $display("PASS %0s", name);
      else begin
        $display("FAIL %0s: pre %b, term %b, rch %b", name, pre_pin, term_pin, rch_pin);
        failures = failures + 1;
      end
    end
  endtask

  task check_true(input [8*40-1:0] name, input ok);
    begin
      checks = checks + 1;
      if (ok)
        $display("PASS %0s", name);
      else begin
        $display("FAIL %0s: ibat %.9e, iin %.9e", name, ibat, iin);
        failures = failures + 1;
      end
    end
  endtask

  // output watch
  integer ibat_changes = 0;
  real ibat_changed_at = 0.0;
  real ibat_seen = 0.0;
  reg watch_nan = 1'b1;
  reg nan_seen = 1'b0;

  always @(ibat) begin
    if (!(ibat == ibat_seen)) begin
      ibat_changes = ibat_changes + 1;
      ibat_changed_at = $realtime;
    end
    ibat_seen = ibat;
    if (watch_nan && ibat != ibat)
      nan_seen = 1'b1;
  end

  always @(iin)
    if (watch_nan && iin != iin)
      nan_seen = 1'b1;

  // soft start watch: times at which the pass current passes 10, 50 and 90% of its final value
  real watch_final = 0.0;
  real tenth_at = -1.0;
  real half_at = -1.0;
  real most_at = -1.0;

  always @(ibat)
    if (watch_final > 0.0) begin
      if (tenth_at < 0.0 && ibat + cv_divider_a >= 0.1 * watch_final)
        tenth_at = $realtime;
      if (half_at < 0.0 && ibat + cv_divider_a >= 0.5 * watch_final)
        half_at = $realtime;
      if (most_at < 0.0 && ibat + cv_divider_a >= 0.9 * watch_final)
        most_at = $realtime;
    end

  task watch_start(input real final_pass);
    begin
      watch_final = final_pass;
      tenth_at = -1.0;
      half_at = -1.0;
      most_at = -1.0;
    end
  endtask

  // gate pulses, each call starts with a rising edge and ends low
  real first_rise, last_rise;

  task pulse_for(input real duration);
    real stop;
    begin
      first_rise = $realtime;
      stop = $realtime + duration;
      while ($realtime < stop) begin
        vg1 = 1'b1;
        last_rise = $realtime;
        #(PERIOD / 2.0);
        vg1 = 1'b0;
        #(PERIOD / 2.0);
      end
    end
  endtask

  task settle;
    pulse_for(4.0 * PERIOD);
  endtask

  task link_off;
    #(pulloff_ns + 200.0);
  endtask

  // pulses from the release until the soft start at this drive has ended
  task start_link(input real drive);
    pulse_for(release_ns + soft_time_ns(drive, 1.0) + 2.0 * tick_ns + 300.0);
  endtask

  task finish_start(input real drive);
    pulse_for(soft_time_ns(drive, 1.0) + 2.0 * tick_ns + 300.0);
  endtask

  real vctl_0p5ma, vctl_10ma, headroom, margin, cv_ibat_point, cv_ibat_between, cv_ibat_above, cc_ibat;
  real t0, t_en, drive, meet, handover_ibat, scale, level;
  reg [8*32-1:0] key;
  integer index;

  initial begin
    vg1 = 1'b0;
    range_pin = 1'b0;
    hold_pin = 1'b0;
    gnd = 0.0;
    vdd18 = 1.8;
    vin = 5.0;
    bat = 3.7;
    vref = 1.2;
    vctl = 0.2;

    if (!$value$plusargs("chg_params=%s", path))
      $fatal(1, "tb_chg_model: no +chg_params=PATH plusarg");
    read_param("rset_ohm", rset_ohm);
    read_param("iset_vctl_low_v", iset_vctl_low_v);
    read_param("iset_offset_low_v", iset_offset_low_v);
    read_param("iset_vctl_high_v", iset_vctl_high_v);
    read_param("iset_offset_high_v", iset_offset_high_v);
    read_param("iset_cv_offset_v", iset_cv_offset_v);
    read_param("iset_handover_v", iset_handover_v);
    read_param("ratio_low", ratio_low);
    read_param("ratio_high", ratio_high);
    read_param("copy_error_low", copy_error_low);
    read_param("copy_error_high", copy_error_high);
    read_param("ron_low_ohm", ron_low_ohm);
    read_param("ron_high_ohm", ron_high_ohm);
    read_param("cv_vref_v", cv_vref_v);
    read_param("cv_point_v", cv_point_v);
    read_param("cv_level_v", cv_level_v);
    read_param("cv_gain", cv_gain);
    read_param("cv_divider_a", cv_divider_a);
    read_param("release_s", release_s);
    read_param("pulloff_s", pulloff_s);
    read_param("soft_delay_s", soft_delay_s);
    read_param("soft_rise_s", soft_rise_s);
    read_param("soft_vsel_v", soft_vsel_v);
    read_param("soft_fixed_s", soft_fixed_s);
    read_param("soft_knee_v", soft_knee_v);
    read_param("rev_on_v", rev_on_v);
    read_param("rev_off_v", rev_off_v);
    read_param("vdd18_on_v", vdd18_on_v);
    read_param("iq_a", iq_a);
    read_param("pre_tap", pre_tap);
    read_param("pre_offset_v", pre_offset_v);
    read_param("pre_rise_v", pre_rise_v);
    read_param("pre_fall_v", pre_fall_v);
    read_param("rch_fall_v", rch_fall_v);
    read_param("rch_hysteresis_v", rch_hysteresis_v);
    read_param("term_tap", term_tap);
    read_param("term_offset_v", term_offset_v);
    read_param("term_hysteresis_v", term_hysteresis_v);
    read_param("hold_off_s", hold_off_s);
    for (index = 0; index < OFF_POINTS; index = index + 1) begin
      $sformat(key, "off_vin_v_%0d", index);
      read_param(key, off_vin_v[index]);
      $sformat(key, "off_drain_a_%0d", index);
      read_param(key, off_drain_a[index]);
      $sformat(key, "off_iin_a_%0d", index);
      read_param(key, off_iin_a[index]);
    end
    release_ns = 1.0e9 * release_s;
    pulloff_ns = 1.0e9 * pulloff_s;
    tick_ns = 1.0e9 * soft_rise_s / SOFT_TICKS;
    hold_off_ns = 1.0e9 * hold_off_s;
    vctl_0p5ma = 0.5e-3 * rset_ohm / ratio_low;
    vctl_10ma = 10.0e-3 * rset_ohm / ratio_high;
    vctl = vctl_0p5ma;
    #1;

    same("rset_ohm", rset_ohm, dut.rset_ohm);
    same("iset_vctl_low_v", iset_vctl_low_v, dut.iset_vctl_low_v);
    same("iset_offset_low_v", iset_offset_low_v, dut.iset_offset_low_v);
    same("iset_vctl_high_v", iset_vctl_high_v, dut.iset_vctl_high_v);
    same("iset_offset_high_v", iset_offset_high_v, dut.iset_offset_high_v);
    same("iset_cv_offset_v", iset_cv_offset_v, dut.iset_cv_offset_v);
    same("iset_handover_v", iset_handover_v, dut.iset_handover_v);
    same("ratio_low", ratio_low, dut.ratio_low);
    same("ratio_high", ratio_high, dut.ratio_high);
    same("copy_error_low", copy_error_low, dut.copy_error_low);
    same("copy_error_high", copy_error_high, dut.copy_error_high);
    same("ron_low_ohm", ron_low_ohm, dut.ron_low_ohm);
    same("ron_high_ohm", ron_high_ohm, dut.ron_high_ohm);
    same("cv_vref_v", cv_vref_v, dut.cv_vref_v);
    same("cv_point_v", cv_point_v, dut.cv_point_v);
    same("cv_level_v", cv_level_v, dut.cv_level_v);
    same("cv_gain", cv_gain, dut.cv_gain);
    same("cv_divider_a", cv_divider_a, dut.cv_divider_a);
    same("release_s", release_s, dut.release_s);
    same("pulloff_s", pulloff_s, dut.pulloff_s);
    same("soft_delay_s", soft_delay_s, dut.soft_delay_s);
    same("soft_rise_s", soft_rise_s, dut.soft_rise_s);
    same("soft_vsel_v", soft_vsel_v, dut.soft_vsel_v);
    same("soft_fixed_s", soft_fixed_s, dut.soft_fixed_s);
    same("soft_knee_v", soft_knee_v, dut.soft_knee_v);
    same("rev_on_v", rev_on_v, dut.rev_on_v);
    same("rev_off_v", rev_off_v, dut.rev_off_v);
    same("vdd18_on_v", vdd18_on_v, dut.vdd18_on_v);
    same("iq_a", iq_a, dut.iq_a);
    same("pre_tap", pre_tap, dut.pre_tap);
    same("pre_offset_v", pre_offset_v, dut.pre_offset_v);
    same("pre_rise_v", pre_rise_v, dut.pre_rise_v);
    same("pre_fall_v", pre_fall_v, dut.pre_fall_v);
    same("rch_fall_v", rch_fall_v, dut.rch_fall_v);
    same("rch_hysteresis_v", rch_hysteresis_v, dut.rch_hysteresis_v);
    same("term_tap", term_tap, dut.term_tap);
    same("term_offset_v", term_offset_v, dut.term_offset_v);
    same("term_hysteresis_v", term_hysteresis_v, dut.term_hysteresis_v);
    same("hold_off_s", hold_off_s, dut.hold_off_s);
    for (index = 0; index < OFF_POINTS; index = index + 1) begin
      same("off_vin_v", off_vin_v[index], dut.off_vin_v[index]);
      same("off_drain_a", off_drain_a[index], dut.off_drain_a[index]);
      same("off_iin_a", off_iin_a[index], dut.off_iin_a[index]);
    end
    check_true("parameters_read", mismatches == 0);

    // off before any pulse
    #1000;
    check_close("off_before_pulses", ibat, -off_value(vin, 1'b1), 1.0e-9);
    check_close("off_input_current", iin, off_value(vin, 1'b0), 1.0e-9);
    check_flags_low("flags_low_before_pulses");

    // release, soft start and cc on the low range
    drive = drive_of(vin, bat, vctl, vref);
    watch_start(pass_current(0, vin, bat, vctl, vref));
    ibat_changes = 0;
    t0 = $realtime;
    t_en = t0 + release_ns;
    pulse_for(release_ns + 300.0);
    check_time("release_time", ibat_changed_at - t0, release_ns);
    check_true("release_single_step", ibat_changes == 1);
    check_close("soft_start_held_at_release", ibat, -cv_divider_a, 1.0e-9);
    check_close("soft_start_input_current", iin, iq_a, 1.0e-9);
    pulse_for(soft_time_ns(drive, 0.0) - 400.0);
    check_close("soft_start_held_in_delay", ibat, -cv_divider_a, 1.0e-9);
    finish_start(drive);
    check_tick("soft_start_tenth", tenth_at - t_en, soft_time_ns(drive, 0.1));
    check_tick("soft_start_half", half_at - t_en, soft_time_ns(drive, 0.5));
    check_tick("soft_start_ninety", most_at - t_en, soft_time_ns(drive, 0.9));
    check_true("soft_start_ended", dut.soft_done === 1'b1);
    watch_start(0.0);
    check_close("cc_low_0p5ma", ibat, on_ibat(0, vin, bat, vctl, vref), 1.0e-6);
    check_close("cc_low_input_current", iin, on_iin(0, vin, bat, vctl, vref), 1.0e-6);
    check_close("cc_low_near_0p5ma", ibat, 0.5e-3, 0.1);
    vctl = 0.06;
    settle;
    check_close("soft_start_not_repeated", ibat, on_ibat(0, vin, bat, vctl, vref), 1.0e-6);
    vctl = vctl_0p5ma;
    settle;

    // cc on the high range
    range_pin = 1'b1;
    vctl = vctl_10ma;
    settle;
    check_close("cc_high_10ma", ibat, on_ibat(1, vin, bat, vctl, vref), 1.0e-6);
    check_close("cc_high_input_current", iin, on_iin(1, vin, bat, vctl, vref), 1.0e-6);
    check_close("cc_high_near_10ma", ibat, 10.0e-3, 0.1);
    cc_ibat = ibat;

    vctl = 0.5 * (iset_vctl_low_v + iset_vctl_high_v);
    settle;
    check_close("cc_offset_interpolation", ibat, on_ibat(1, vin, bat, vctl, vref), 1.0e-6);

    // every voltage is taken against GND
    gnd = 0.3;
    vin = 5.3;
    bat = 4.0;
    vctl = vctl_10ma + 0.3;
    vref = 1.5;
    vdd18 = 2.1;
    settle;
    check_close("gnd_reference_cc", ibat, cc_ibat, 1.0e-9);
    gnd = 0.0;
    vin = 5.0;
    bat = 3.7;
    vctl = vctl_10ma;
    vref = 1.2;
    vdd18 = 1.8;
    settle;

    // headroom limit, inside the rev hysteresis so the link stays on
    headroom = rev_on_v + 0.1 * (rev_off_v - rev_on_v);
    vref = 1.5;
    vin = 4.2;
    bat = 4.0;
    settle;
    bat = vin - headroom;
    settle;
    check_true("headroom_case_limited", headroom / ron_high_ohm < pass_current(1, 4.2, 4.0, vctl, vref));
    check_close("headroom_limit", ibat, headroom / ron_high_ohm - cv_divider_a, 1.0e-6);

    // full cell, no pass current on either range
    vin = 5.0;
    vref = 1.2;
    bat = cv_point_v + 0.05;
    settle;
    check_close("full_cell_no_pass_current", ibat, -cv_divider_a, 1.0e-9);
    check_true("full_cell_not_charging", ibat <= 0.0);
    range_pin = 1'b0;
    vctl = 0.8;
    settle;
    check_close("full_cell_low_range", ibat, -cv_divider_a, 1.0e-9);

    // min-select handover, both inputs asking for the same sense voltage
    vctl = 0.5 * (iset_vctl_low_v + iset_vctl_high_v);
    meet = vctl + offset_at(vctl);
    bat = cv_point_v - (meet - iset_cv_offset_v - cv_level_v) / cv_gain;
    settle;
    handover_ibat = ratio_low * (meet - iset_handover_v) / rset_ohm * (1.0 + copy_error_low) - cv_divider_a;
    check_close("select_handover", ibat, handover_ibat, 1.0e-6);

    // cv on the low range
    vctl = 0.8;
    bat = 3.7;
    settle;
    cc_ibat = ibat;
    bat = cv_point_v;
    settle;
    check_close("cv_at_point", ibat, on_ibat(0, vin, bat, vctl, vref), 1.0e-6);
    cv_ibat_point = ibat;
    bat = cv_point_v - (vctl - iset_cv_offset_v - cv_level_v) / (2.0 * cv_gain);
    settle;
    check_close("cv_between", ibat, on_ibat(0, vin, bat, vctl, vref), 1.0e-6);
    cv_ibat_between = ibat;
    gnd = 0.3;
    vin = 5.3;
    bat = bat + 0.3;
    vctl = 1.1;
    vref = 1.5;
    vdd18 = 2.1;
    settle;
    check_close("gnd_reference_cv", ibat, cv_ibat_between, 1.0e-9);
    gnd = 0.0;
    vin = 5.0;
    vctl = 0.8;
    vref = 1.2;
    vdd18 = 1.8;
    bat = cv_point_v + 0.5e-3;
    settle;
    check_close("cv_above_point", ibat, on_ibat(0, vin, bat, vctl, vref), 1.0e-6);
    cv_ibat_above = ibat;
    check_true("cv_current_falls", cc_ibat > cv_ibat_between && cv_ibat_between > cv_ibat_point
                                   && cv_ibat_point > cv_ibat_above);
    vref = 1.1;
    bat = cv_point_v * vref / cv_vref_v;
    settle;
    check_close("cv_vref_scaling", ibat, cv_ibat_point, 1.0e-9);

    // rev hysteresis, vin stepped through bat and back
    margin = 0.1 * (rev_off_v - rev_on_v);
    vref = 1.2;
    vctl = vctl_0p5ma;
    bat = 4.0;
    vin = 4.5;
    settle;
    vin = bat + 0.5 * (rev_on_v + rev_off_v);
    settle;
    check_close("rev_held_falling", ibat, on_ibat(0, vin, bat, vctl, vref), 1.0e-6);
    vin = bat + rev_on_v - margin;
    settle;
    check_close("rev_asserted", ibat, -off_value(vin, 1'b1), 1.0e-9);
    vin = bat - 0.2;
    settle;
    check_close("rev_vin_below_bat", ibat, -off_value(vin, 1'b1), 1.0e-9);
    check_close("rev_input_current", iin, off_value(vin, 1'b0), 1.0e-9);
    vin = bat + 0.5 * (rev_on_v + rev_off_v);
    settle;
    check_close("rev_held_rising", ibat, -off_value(vin, 1'b1), 1.0e-9);

    // the soft start begins again when REV clears
    vin = bat + rev_off_v + margin;
    drive = drive_of(vin, bat, vctl, vref);
    settle;
    check_close("soft_start_after_rev", ibat, -cv_divider_a, 1.0e-9);
    finish_start(drive);
    check_close("rev_cleared", ibat, on_ibat(0, vin, bat, vctl, vref), 1.0e-6);

    // soft start at a lower drive, stretched as 1/drive
    vin = 5.0;
    bat = 3.7;
    vctl = 0.3;
    link_off;
    drive = drive_of(vin, bat, vctl, vref);
    watch_start(pass_current(0, vin, bat, vctl, vref));
    t_en = $realtime + release_ns;
    start_link(drive);
    check_tick("soft_start_scaled", half_at - t_en, soft_time_ns(drive, 0.5));
    check_true("soft_start_slower", soft_time_ns(drive, 0.5) > 1.1e9 * (soft_delay_s + 0.5 * soft_rise_s));
    watch_start(0.0);
    check_close("cc_after_scaled_start", ibat, on_ibat(0, vin, bat, vctl, vref), 1.0e-6);

    // range with VDD18 lost and back
    vctl = vctl_10ma;
    range_pin = 1'b1;
    settle;
    check_close("range_high_running", ibat, on_ibat(1, vin, bat, vctl, vref), 1.0e-6);
    vdd18 = 0.0;
    settle;
    check_close("range_low_without_vdd18", ibat, on_ibat(0, vin, bat, vctl, vref), 1.0e-6);
    vdd18 = vdd18_on_v - 0.05;
    settle;
    check_close("range_low_below_threshold", ibat, on_ibat(0, vin, bat, vctl, vref), 1.0e-6);
    vdd18 = 1.8;
    settle;
    check_close("range_high_with_vdd18_back", ibat, on_ibat(1, vin, bat, vctl, vref), 1.0e-6);
    range_pin = 1'b0;
    settle;
    check_close("range_read_with_vdd18", ibat, on_ibat(0, vin, bat, vctl, vref), 1.0e-6);
    vdd18 = 0.0;
    range_pin = 1'b1;
    settle;
    check_close("range_pin_ignored_without_vdd18", ibat, on_ibat(0, vin, bat, vctl, vref), 1.0e-6);
    link_off;
    start_link(drive_of(vin, bat, vctl, vref));
    check_close("range_low_at_enable_without_vdd18", ibat, on_ibat(0, vin, bat, vctl, vref), 1.0e-6);
    vdd18 = 1.8;
    settle;
    check_close("range_high_with_vdd18", ibat, on_ibat(1, vin, bat, vctl, vref), 1.0e-6);

    // link off with VG1 resting high, then low
    vg1 = 1'b1;
    t0 = $realtime;
    ibat_changes = 0;
    link_off;
    check_time("pulloff_resting_high", ibat_changed_at - t0, pulloff_ns);
    check_true("pulloff_high_single_step", ibat_changes == 1);
    check_close("off_resting_high", ibat, -off_value(vin, 1'b1), 1.0e-9);
    vg1 = 1'b0;
    #100;
    ibat_changes = 0;
    t0 = $realtime;
    pulse_for(release_ns + 300.0);
    check_time("release_after_pulloff", ibat_changed_at - t0, release_ns);
    ibat_changes = 0;
    t0 = last_rise;
    link_off;
    check_time("pulloff_resting_low", ibat_changed_at - t0, pulloff_ns);
    check_true("pulloff_low_single_step", ibat_changes == 1);
    check_close("off_resting_low", ibat, -off_value(vin, 1'b1), 1.0e-9);

    // link-off table over the input
    vin = off_vin_v[6];
    #10;
    check_close("drain_table_point", ibat, -off_drain_a[6], 1.0e-9);
    check_close("input_table_point", iin, off_iin_a[6], 1.0e-9);
    vin = off_vin_v[5] + 0.3 * (off_vin_v[6] - off_vin_v[5]);
    #10;
    check_close("drain_interpolated", ibat, -(off_drain_a[5] + 0.3 * (off_drain_a[6] - off_drain_a[5])), 1.0e-9);
    check_close("input_interpolated", iin, off_iin_a[5] + 0.3 * (off_iin_a[6] - off_iin_a[5]), 1.0e-9);
    vin = off_vin_v[0] - 0.1;
    #10;
    check_close("drain_below_table", ibat, -off_drain_a[0], 1.0e-9);
    vin = off_vin_v[OFF_POINTS - 1] + 0.5;
    #10;
    check_close("drain_above_table", ibat, -off_drain_a[OFF_POINTS - 1], 1.0e-9);
    gnd = 0.3;
    vin = off_vin_v[5] + 0.3 * (off_vin_v[6] - off_vin_v[5]) + 0.3;
    #10;
    check_close("drain_against_gnd", ibat, -(off_drain_a[5] + 0.3 * (off_drain_a[6] - off_drain_a[5])), 1.0e-9);
    gnd = 0.0;
    vin = 5.0;
    #10;

    // link running with VIN at 0 V
    pulse_for(release_ns + 300.0);
    vin = 0.0;
    settle;
    check_close("off_vin_zero", ibat, -off_drain_a[0], 1.0e-9);
    check_close("off_input_current_vin_zero", iin, off_iin_a[0], 1.0e-9);
    vin = 5.0;
    finish_start(drive_of(vin, bat, vctl, vref));
    check_close("on_after_vin_returns", ibat, on_ibat(1, vin, bat, vctl, vref), 1.0e-6);

    // precharge threshold, falling then rising through its hysteresis
    range_pin = 1'b0;
    vctl = vctl_0p5ma;
    vref = 1.2;
    bat = 3.7;
    settle;
    check_flag("pre_clear_in_fast_charge", pre_pin, 1'b0);
    cc_ibat = ibat;
    scale = vref / cv_vref_v;
    margin = 0.1 * (pre_rise_v - pre_fall_v) * scale;
    bat = pre_fall_v * scale + margin;
    settle;
    check_flag("pre_held_falling", pre_pin, 1'b0);
    check_close("fast_charge_above_fall", ibat, on_ibat(0, vin, bat, vctl, vref), 1.0e-6);
    bat = pre_fall_v * scale - margin;
    settle;
    check_flag("pre_asserted_falling", pre_pin, 1'b1);
    check_close("precharge_current", ibat, on_ibat(0, vin, bat, pre_vset(vctl), vref), 1.0e-6);
    check_close("precharge_fifth", (ibat + cv_divider_a) / (cc_ibat + cv_divider_a), 0.2, 0.05);
    bat = pre_rise_v * scale - margin;
    settle;
    check_flag("pre_held_rising", pre_pin, 1'b1);
    check_close("precharge_below_rise", ibat, on_ibat(0, vin, bat, pre_vset(vctl), vref), 1.0e-6);
    bat = pre_rise_v * scale + margin;
    settle;
    check_flag("pre_cleared_rising", pre_pin, 1'b0);
    check_close("fast_charge_after_precharge", ibat, on_ibat(0, vin, bat, vctl, vref), 1.0e-6);

    // a deeply discharged cell takes the precharge current
    bat = 1.0;
    settle;
    check_flag("pre_deep_cell", pre_pin, 1'b1);
    check_close("precharge_deep_cell", ibat, on_ibat(0, vin, bat, pre_vset(vctl), vref), 1.0e-6);
    range_pin = 1'b1;
    vctl = vctl_10ma;
    settle;
    check_close("precharge_high_range", ibat, on_ibat(1, vin, bat, pre_vset(vctl), vref), 1.0e-6);
    range_pin = 1'b0;
    vctl = vctl_0p5ma;

    // precharge thresholds at VREF 1.5 V
    vref = 1.5;
    scale = vref / cv_vref_v;
    margin = 0.1 * (pre_rise_v - pre_fall_v) * scale;
    bat = pre_rise_v * scale - margin;
    settle;
    check_flag("pre_vref_held_rising", pre_pin, 1'b1);
    bat = pre_rise_v * scale + margin;
    settle;
    check_flag("pre_vref_cleared_rising", pre_pin, 1'b0);
    bat = pre_fall_v * scale + margin;
    settle;
    check_flag("pre_vref_held_falling", pre_pin, 1'b0);
    bat = pre_fall_v * scale - margin;
    settle;
    check_flag("pre_vref_asserted_falling", pre_pin, 1'b1);

    // recharge threshold, falling then rising through its hysteresis
    vref = 1.2;
    scale = vref / cv_vref_v;
    margin = 0.1 * rch_hysteresis_v * scale;
    bat = (rch_fall_v + rch_hysteresis_v) * scale + 10.0 * margin;
    settle;
    check_flag("rch_clear_above", rch_pin, 1'b0);
    bat = rch_fall_v * scale + margin;
    settle;
    check_flag("rch_held_falling", rch_pin, 1'b0);
    bat = rch_fall_v * scale - margin;
    settle;
    check_flag("rch_asserted_falling", rch_pin, 1'b1);
    bat = (rch_fall_v + rch_hysteresis_v) * scale - margin;
    settle;
    check_flag("rch_held_rising", rch_pin, 1'b1);
    bat = (rch_fall_v + rch_hysteresis_v) * scale + margin;
    settle;
    check_flag("rch_cleared_rising", rch_pin, 1'b0);
    vref = 1.1;
    scale = vref / cv_vref_v;
    margin = 0.1 * rch_hysteresis_v * scale;
    bat = rch_fall_v * scale + margin;
    settle;
    check_flag("rch_vref_held_falling", rch_pin, 1'b0);
    bat = rch_fall_v * scale - margin;
    settle;
    check_flag("rch_vref_asserted_falling", rch_pin, 1'b1);

    // termination, the cv taper taking the sense voltage through the VCTL tap
    vref = 1.2;
    scale = vref / cv_vref_v;
    vctl = 0.8;
    bat = 3.7;
    settle;
    check_flag("term_clear_in_cc", term_pin, 1'b0);
    level = term_tap * vctl + term_offset_v;
    margin = 0.1 * term_hysteresis_v;
    bat = bat_for_sense(0, vin, vctl, vref, level + margin);
    settle;
    check_close("term_sense_placed", sense_of(0, vin, bat, vctl, vref), level + margin, 1.0e-6);
    check_flag("term_held_falling", term_pin, 1'b0);
    bat = bat_for_sense(0, vin, vctl, vref, level - margin);
    settle;
    check_flag("term_asserted_falling", term_pin, 1'b1);
    bat = bat_for_sense(0, vin, vctl, vref, level + term_hysteresis_v - margin);
    settle;
    check_flag("term_held_rising", term_pin, 1'b1);
    bat = bat_for_sense(0, vin, vctl, vref, level + term_hysteresis_v + margin);
    settle;
    check_flag("term_cleared_rising", term_pin, 1'b0);
    range_pin = 1'b1;
    vctl = 1.0;
    level = term_tap * vctl + term_offset_v;
    bat = bat_for_sense(1, vin, vctl, vref, level + margin);
    settle;
    check_flag("term_high_range_held", term_pin, 1'b0);
    bat = bat_for_sense(1, vin, vctl, vref, level - margin);
    settle;
    check_flag("term_high_range_asserted", term_pin, 1'b1);

    // HOLD cuts the current after hold_off_s, and the comparators run on
    range_pin = 1'b0;
    vctl = vctl_0p5ma;
    bat = 3.7;
    settle;
    check_close("cc_before_hold", ibat, on_ibat(0, vin, bat, vctl, vref), 1.0e-6);
    ibat_changes = 0;
    t0 = $realtime;
    hold_pin = 1'b1;
    pulse_for(hold_off_ns + 300.0);
    check_time("hold_off_time", ibat_changed_at - t0, hold_off_ns);
    check_true("hold_off_single_step", ibat_changes == 1);
    check_close("hold_current_zero", ibat, -cv_divider_a, 1.0e-9);
    check_close("hold_input_current", iin, iq_a, 1.0e-9);
    check_flag("term_while_hold", term_pin, 1'b1);
    bat = (rch_fall_v + rch_hysteresis_v) * scale + 0.01;
    settle;
    check_flag("rch_cleared_while_hold", rch_pin, 1'b0);
    bat = rch_fall_v * scale - 0.01;
    settle;
    check_flag("rch_asserted_while_hold", rch_pin, 1'b1);
    bat = pre_fall_v * scale - 0.01;
    settle;
    check_flag("pre_asserted_while_hold", pre_pin, 1'b1);
    check_close("hold_current_zero_in_precharge", ibat, -cv_divider_a, 1.0e-9);
    bat = 3.7;
    settle;
    check_flag("pre_cleared_while_hold", pre_pin, 1'b0);

    // the fall of HOLD restarts the soft start
    drive = drive_of(vin, bat, vctl, vref);
    watch_start(pass_current(0, vin, bat, vctl, vref));
    t_en = $realtime;
    hold_pin = 1'b0;
    settle;
    check_close("hold_release_soft_start", ibat, -cv_divider_a, 1.0e-9);
    finish_start(drive);
    check_tick("hold_soft_start_half", half_at - t_en, soft_time_ns(drive, 0.5));
    watch_start(0.0);
    check_close("cc_after_hold", ibat, on_ibat(0, vin, bat, vctl, vref), 1.0e-6);
    check_flag("term_cleared_after_hold", term_pin, 1'b0);

    // comparator outputs low while EN is low, and HOLD kept through a link-on
    hold_pin = 1'b1;
    link_off;
    check_flags_low("flags_low_while_off");
    bat = 0.5 * (pre_fall_v + pre_rise_v) * scale;
    #10;
    check_flags_low("flags_low_off_in_precharge");
    pulse_for(release_ns + 300.0);
    check_true("link_on_with_hold", dut.en === 1'b1);
    check_close("hold_at_link_on", ibat, -cv_divider_a, 1.0e-9);
    check_flag("pre_starts_asserted_in_band", pre_pin, 1'b1);
    check_flag("term_asserted_with_hold", term_pin, 1'b1);
    check_flag("rch_asserted_with_hold", rch_pin, 1'b1);
    hold_pin = 1'b0;
    finish_start(drive_of(vin, bat, pre_vset(vctl), vref));
    check_close("precharge_after_hold", ibat, on_ibat(0, vin, bat, pre_vset(vctl), vref), 1.0e-6);

    // rev also lowers the outputs
    vin = bat + rev_on_v - 0.01;
    settle;
    check_flags_low("flags_low_under_rev");
    vin = 5.0;
    bat = 3.7;
    range_pin = 1'b1;
    vctl = vctl_10ma;
    finish_start(drive_of(vin, bat, vctl, vref));
    check_close("on_after_charge_cycle", ibat, on_ibat(1, vin, bat, vctl, vref), 1.0e-6);

    // unknown inputs
    watch_nan = 1'b0;
    range_pin = 1'bx;
    settle;
    check_true("x_range_nan", ibat != ibat && iin != iin);
    range_pin = 1'bz;
    settle;
    check_true("z_range_nan", ibat != ibat && iin != iin);
    range_pin = 1'b0;
    settle;
    check_close("range_recovers", ibat, on_ibat(0, vin, bat, vctl, vref), 1.0e-6);
    vg1 = 1'bx;
    #10;
    check_true("x_vg1_nan", ibat != ibat && iin != iin);
    vg1 = 1'b0;
    settle;
    check_close("vg1_recovers", ibat, on_ibat(0, vin, bat, vctl, vref), 1.0e-6);
    hold_pin = 1'bx;
    #10;
    check_true("x_hold_nan", ibat != ibat && iin != iin);
    hold_pin = 1'b0;
    finish_start(drive_of(vin, bat, vctl, vref));
    check_close("hold_recovers", ibat, on_ibat(0, vin, bat, vctl, vref), 1.0e-6);
    vctl = NAN;
    #10;
    check_true("nan_input", ibat != ibat && iin != iin);
    vctl = vctl_10ma;
    settle;
    check_close("nan_input_recovers", ibat, on_ibat(0, vin, bat, vctl, vref), 1.0e-6);
    watch_nan = 1'b1;
    link_off;
    range_pin = 1'bx;
    #10;
    check_close("x_range_ignored_while_off", ibat, -off_value(vin, 1'b1), 1.0e-9);
    range_pin = 1'b0;
    #10;
    check_true("no_nan_in_normal_stimulus", !nan_seen);

    if (failures == 0) begin
      $display("PASS %0d checks", checks);
      $finish;
    end else begin
      $display("FAIL %0d of %0d", failures, checks);
      $fatal(1, "tb_chg_model: %0d checks failed", failures);
    end
  end

endmodule
