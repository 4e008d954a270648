`timescale 1ns/1ps

module tb_charge;

  localparam real PERIOD = 73.75;
  localparam real STEP_S = 1.0;
  localparam integer STEP_LIMIT = 4 * 3600;
  localparam integer CSV_EVERY = 10;
  localparam integer BISECTIONS = 40;
  localparam integer ITERATIONS = 8;
  localparam real SETTLED_V = 1.0e-7;
  localparam real TERMINATION_A = 0.4e-3;
  localparam real START_LIMIT_NS = 2.0e6;

  // cell
  localparam real CAPACITY_C = 8.0e-3 * 3600.0;
  localparam real R0_OHM = 2.0;
  localparam real R1_OHM = 1.0;
  localparam real TAU1_S = 100.0;

  real vin, bat, gnd, vdd18, vctl, vref;
  real ibat, iin;
  logic range_pin, vg1, hold_pin;
  logic pre_pin, term_pin, rch_pin;

  chg_model dut (
    .vin(vin), .bat(bat), .gnd(gnd), .vdd18(vdd18), .range(range_pin),
    .vctl(vctl), .vref(vref), .vg1(vg1), .hold(hold_pin), .ibat(ibat), .iin(iin),
    .pre(pre_pin), .term(term_pin), .rch(rch_pin)
  );

  // Open-circuit voltage against state of charge of a 1900 mAh cell at 20 C, typed in from
  // every tenth point (and the 5 and 95 % points) of ocv-capacity-table-0 in the example of
  // "Spreadtrum SC27XX PMICs Fuel Gauge Unit Power Supply Bindings" (Linux kernel devicetree
  // bindings, section "examples"), and scaled to 8 mAh by state of charge. The table ends at
  // 4.185 V, below the cv point, so the last segment is extended above a full cell. It starts
  // at 3.4 V, so a deeply discharged cell is added below it as a straight segment from 2.0 V
  // at -1 % (an assumed shape, not from the source), which holds about 0.08 mAh.
  localparam integer OCV_POINTS = 14;
  real ocv_soc [0:OCV_POINTS-1];
  real ocv_volts [0:OCV_POINTS-1];

  initial begin
    ocv_soc[0] = -0.01;   ocv_volts[0] = 2.000;
    ocv_soc[1] = 0.00;    ocv_volts[1] = 3.400;
    ocv_soc[2] = 0.05;    ocv_volts[2] = 3.605;
    ocv_soc[3] = 0.10;    ocv_volts[3] = 3.680;
    ocv_soc[4] = 0.20;    ocv_volts[4] = 3.752;
    ocv_soc[5] = 0.30;    ocv_volts[5] = 3.770;
    ocv_soc[6] = 0.40;    ocv_volts[6] = 3.777;
    ocv_soc[7] = 0.50;    ocv_volts[7] = 3.805;
    ocv_soc[8] = 0.60;    ocv_volts[8] = 3.864;
    ocv_soc[9] = 0.70;    ocv_volts[9] = 3.917;
    ocv_soc[10] = 0.80;   ocv_volts[10] = 3.983;
    ocv_soc[11] = 0.90;   ocv_volts[11] = 4.066;
    ocv_soc[12] = 0.95;   ocv_volts[12] = 4.113;
    ocv_soc[13] = 1.00;   ocv_volts[13] = 4.185;
  end

  function real ocv(input real soc);
    integer i, segment;
    begin
      segment = 0;
      for (i = 0; i < OCV_POINTS - 1; i = i + 1)
        if (soc >= ocv_soc[i])
          segment = i;
      ocv = ocv_volts[segment] + (ocv_volts[segment + 1] - ocv_volts[segment])
            * (soc - ocv_soc[segment]) / (ocv_soc[segment + 1] - ocv_soc[segment]);
    end
  endfunction

  function real offset_at(input real vsel);
    if (vsel <= dut.iset_vctl_low_v)
      offset_at = dut.iset_offset_low_v;
    else if (vsel >= dut.iset_vctl_high_v)
      offset_at = dut.iset_offset_high_v;
    else
      offset_at = dut.iset_offset_low_v + (dut.iset_offset_high_v - dut.iset_offset_low_v)
                  * (vsel - dut.iset_vctl_low_v) / (dut.iset_vctl_high_v - dut.iset_vctl_low_v);
  endfunction

  reg [8*1024-1:0] csv_path;
  integer csv, step, checks, failures;
  reg done;
  real cc_a, pre_a, pre_limit_v, cv_limit_v, bound_a, rest_v, low, high, mid, f_low, f_high, f_mid;
  real soc, v_rc, cell_time, charge_c, current, cc_time, peak_current, peak_bat, decay, burst_start;
  real guess, next_guess, pre_time, pre_peak, pre_low, pre_last_bat, term_time;
  reg settled, fast_seen;
  integer iteration;

  task mismatch(input real v_bat, output real difference);
    begin
      bat = v_bat;
      #0.001;
      difference = ibat - (v_bat - rest_v) / R0_OHM;
    end
  endtask

  task verdict(input [8*40-1:0] name, input ok);
    begin
      checks = checks + 1;
      if (ok)
        $display("PASS %0s", name);
      else begin
        $display("FAIL %0s", name);
        failures = failures + 1;
      end
    end
  endtask

  initial begin
    vg1 = 1'b0;
    range_pin = 1'b1;
    gnd = 0.0;
    vdd18 = 1.8;
    hold_pin = 1'b0;
    vin = 5.0;
    vref = 1.2;
    vctl = 0.0;
    bat = 2.0;
    if (!$value$plusargs("csv=%s", csv_path))
      $fatal(1, "tb_charge: no +csv=PATH plusarg");
    csv = $fopen(csv_path, "w");
    if (csv == 0)
      $fatal(1, "tb_charge: cannot write %0s", csv_path);
    $fwrite(csv, "time_s,vbat_v,ibat_a,soc,pre\n");
    #1;

    // 1C on the high range
    vctl = 8.0e-3 * dut.rset_ohm / dut.ratio_high;
    cc_a = dut.ratio_high * (vctl + offset_at(vctl)) / dut.rset_ohm * (1.0 + dut.copy_error_high)
           - dut.cv_divider_a;
    pre_a = dut.ratio_high * (dut.pre_tap * vctl + dut.pre_offset_v + offset_at(dut.pre_tap * vctl + dut.pre_offset_v))
            / dut.rset_ohm * (1.0 + dut.copy_error_high) - dut.cv_divider_a;
    pre_limit_v = dut.pre_rise_v * vref / dut.cv_vref_v;
    cv_limit_v = dut.cv_point_v * vref / dut.cv_vref_v;
    bound_a = 2.0 * cc_a;

    soc = -0.01;
    current = 0.0;
    pre_time = 0.0;
    pre_peak = 0.0;
    pre_low = 1.0;
    pre_last_bat = 0.0;
    term_time = -1.0;
    fast_seen = 1'b0;
    v_rc = 0.0;
    cell_time = 0.0;
    charge_c = 0.0;
    cc_time = -1.0;
    peak_current = 0.0;
    peak_bat = 0.0;
    checks = 0;
    failures = 0;
    done = 1'b0;
    decay = $exp(-STEP_S / TAU1_S);

    // The link detector turns off pulloff_s after the last pulse, so an hour of
    // 13.56 MHz pulses cannot run. Each step of cell time gives a short burst of
    // VG1 edges, waits until the release and the first soft start have passed, then
    // finds the V(BAT) where the model's ibat and the cell current agree, and integrates
    // the cell over the step with that current. In precharge and cc the current does not
    // depend on V(BAT), so a fixed-point iteration from the last current settles at once
    // and moves V(BAT) only as the cell does, which the precharge comparator's hysteresis
    // needs. In cv the gain makes that iteration unstable, so it falls back to a bisection.
    for (step = 0; step < STEP_LIMIT && !done; step = step + 1) begin
      burst_start = $realtime;
      while ($realtime < burst_start + 1.0e9 * dut.release_s + PERIOD
             || (dut.en === 1'b1 && !dut.soft_done && $realtime < burst_start + START_LIMIT_NS)) begin
        vg1 = 1'b1;
        #(PERIOD / 2.0);
        vg1 = 1'b0;
        #(PERIOD / 2.0);
      end
      if (dut.en !== 1'b1)
        $fatal(1, "tb_charge: the link is not on at step %0d", step);
      if (!dut.soft_done)
        $fatal(1, "tb_charge: the soft start has not ended at step %0d", step);

      // terminal voltage
      rest_v = ocv(soc) + v_rc;
      guess = rest_v + R0_OHM * current;
      settled = 1'b0;
      for (iteration = 0; iteration < ITERATIONS && !settled; iteration = iteration + 1) begin
        mismatch(guess, f_mid);
        next_guess = rest_v + R0_OHM * ibat;
        settled = next_guess - guess < SETTLED_V && guess - next_guess < SETTLED_V;
        guess = next_guess;
      end
      if (settled)
        mismatch(guess, f_mid);
      else begin
        low = rest_v - R0_OHM * bound_a;
        high = rest_v + R0_OHM * bound_a;
        mismatch(low, f_low);
        mismatch(high, f_high);
        if (!(f_low > 0.0 && f_high < 0.0))
          $fatal(1, "tb_charge: no operating point between %.4f and %.4f V at step %0d", low, high, step);
        repeat (BISECTIONS) begin
          mid = 0.5 * (low + high);
          mismatch(mid, f_mid);
          if (f_mid > 0.0)
            low = mid;
          else
            high = mid;
        end
        mismatch(0.5 * (low + high), f_mid);
      end
      current = ibat;
      if (current != current)
        $fatal(1, "tb_charge: ibat is NaN at step %0d", step);

      if (pre_pin === 1'b1) begin
        if (fast_seen)
          $fatal(1, "tb_charge: precharge again at step %0d, %.4f V", step, bat);
        pre_time = pre_time + STEP_S;
        pre_last_bat = bat;
        if (current > pre_peak)
          pre_peak = current;
        if (current < pre_low)
          pre_low = current;
      end else if (pre_pin !== 1'b0)
        $fatal(1, "tb_charge: PRE is %b at step %0d", pre_pin, step);
      if (current > peak_current)
        peak_current = current;
      if (bat > peak_bat)
        peak_bat = bat;
      if (!fast_seen && current >= 0.99 * cc_a)
        fast_seen = 1'b1;
      if (fast_seen && cc_time < 0.0 && current < 0.99 * cc_a)
        cc_time = cell_time;
      if (fast_seen && term_time < 0.0 && term_pin === 1'b1)
        term_time = cell_time;
      if (step % CSV_EVERY == 0 || current < TERMINATION_A || pre_pin === 1'b1)
        $fwrite(csv, "%.1f,%.6f,%.9e,%.6f,%0d\n", cell_time, bat, current, soc, pre_pin === 1'b1);

      // cell over the step
      if (current < TERMINATION_A)
        done = 1'b1;
      else begin
        charge_c = charge_c + current * STEP_S;
        soc = soc + current * STEP_S / CAPACITY_C;
        v_rc = v_rc * decay + current * R1_OHM * (1.0 - decay);
        cell_time = cell_time + STEP_S;
      end
    end
    $fclose(csv);

    $display("cc_current_a = %.6e", cc_a);
    $display("precharge_current_a = %.6e", pre_peak);
    $display("precharge_time_s = %.1f", pre_time);
    $display("precharge_end_vbat_v = %.6f", pre_last_bat);
    $display("cc_time_s = %.1f", cc_time);
    $display("term_time_s = %.1f", term_time);
    $display("total_time_s = %.1f", cell_time);
    $display("charge_mah = %.4f", charge_c / 3.6);
    $display("charge_pct = %.2f", 100.0 * charge_c / CAPACITY_C);
    $display("peak_current_a = %.6e", peak_current);
    $display("peak_vbat_v = %.6f", peak_bat);
    verdict("precharge_from_deep_cell", pre_time > 0.0);
    verdict("precharge_current_within_1pct", pre_low >= 0.99 * pre_a && pre_peak <= 1.01 * pre_a);
    verdict("precharge_ends_below_threshold", pre_last_bat < pre_limit_v && pre_last_bat > pre_limit_v - 0.02);
    verdict("term_before_c20", term_time > cc_time && term_time < cell_time);
    verdict("term_asserted_at_end", term_pin === 1'b1);
    verdict("terminated_before_step_limit", done);
    verdict("cc_phase_ended", cc_time > 0.0);
    verdict("current_within_1pct_of_cc", peak_current <= 1.01 * cc_a);
    verdict("vbat_within_10mv_of_cv_point", peak_bat <= cv_limit_v + 0.010);
    verdict("charge_80_to_105pct", charge_c >= 0.80 * CAPACITY_C && charge_c <= 1.05 * CAPACITY_C);

    if (failures == 0) begin
      $display("PASS %0d checks", checks);
      $finish;
    end else begin
      $display("FAIL %0d of %0d", failures, checks);
      $fatal(1, "tb_charge: %0d checks failed", failures);
    end
  end

endmodule
