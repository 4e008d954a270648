`timescale 1ns/1ps

module model_point;

  localparam integer EDGES = 40;
  localparam integer START_EDGE_LIMIT = 100000;
  localparam integer CHANGES = 16384;
  localparam real PERIOD = 73.75;
  localparam real SAMPLE_DELAY = 200.0;

  real vin, bat, gnd, vdd18, vctl, vref, probe_bat;
  real ibat, iin;
  logic range_pin, vg1;
  integer range_value, link_value, pulse;
  logic probe;

  chg_model dut (
    .vin(vin), .bat(bat), .gnd(gnd), .vdd18(vdd18), .range(range_pin),
    .vctl(vctl), .vref(vref), .vg1(vg1), .ibat(ibat), .iin(iin)
  );

  // charge current over time, for the time to half the current
  real change_time [0:CHANGES-1];
  real change_value [0:CHANGES-1];
  integer changes = 0;
  real first_pulse = -1.0;
  real half_time;
  integer index;

  always @(ibat)
    if (first_pulse >= 0.0 && changes < CHANGES) begin
      change_time[changes] = $realtime;
      change_value[changes] = ibat;
      changes = changes + 1;
    end

  task real_plusarg(input [8*16-1:0] name, output real value);
    reg [8*256-1:0] text, rest;
    integer fields;
    begin
      if (!$value$plusargs({name, "=%s"}, text))
        $fatal(1, "model_point: no +%0s=V plusarg", name);
      fields = $sscanf(text, "%f%s", value, rest);
      if (fields != 1)
        $fatal(1, "model_point: +%0s=%0s is not a number", name, text);
    end
  endtask

  task one_pulse;
    begin
      vg1 = 1'b1;
      #(PERIOD / 2.0);
      vg1 = 1'b0;
      #(PERIOD / 2.0);
    end
  endtask

  initial begin
    vg1 = 1'b0;
    gnd = 0.0;
    real_plusarg("vin", vin);
    real_plusarg("bat", bat);
    real_plusarg("vctl", vctl);
    real_plusarg("vref", vref);
    real_plusarg("vdd18", vdd18);
    if (!$value$plusargs("range=%d", range_value))
      $fatal(1, "model_point: no +range=0|1 plusarg");
    if (range_value != 0 && range_value != 1)
      $fatal(1, "model_point: +range must be 0 or 1");
    range_pin = range_value[0];
    if (!$value$plusargs("link=%d", link_value))
      link_value = 1;
    probe = $test$plusargs("probe_bat=");
    if (probe)
      real_plusarg("probe_bat", probe_bat);
    if (link_value != 0 && link_value != 1)
      $fatal(1, "model_point: +link must be 0 or 1");

    // with the link off the currents are read without pulses
    #(4.0 * PERIOD);
    if (link_value == 0) begin
      if (dut.en !== 1'b0)
        $fatal(1, "model_point: the link is on without pulses");
      if (ibat != ibat || iin != iin)
        $fatal(1, "model_point: an output is NaN");
      $display("ibat_a = %.9e", ibat);
      $display("iin_a = %.9e", iin);
      $finish;
    end

    // link starts off, then 13.56 MHz pulses until the soft start has ended
    first_pulse = $realtime;
    for (pulse = 0; pulse < EDGES; pulse = pulse + 1)
      one_pulse;
    if (dut.en !== 1'b1)
      $fatal(1, "model_point: the link is not on after %0d pulses", EDGES);
    while (!dut.soft_done && pulse < START_EDGE_LIMIT) begin
      one_pulse;
      pulse = pulse + 1;
    end
    if (!dut.soft_done)
      $fatal(1, "model_point: the soft start has not ended after %0d pulses", pulse);
    #(SAMPLE_DELAY - PERIOD / 2.0);

    if (dut.en !== 1'b1)
      $fatal(1, "model_point: the link is not on %0.1f ns after the last pulse", SAMPLE_DELAY);
    if (ibat != ibat || iin != iin)
      $fatal(1, "model_point: an output is NaN");
    if (changes >= CHANGES)
      $fatal(1, "model_point: more than %0d changes of the charge current", CHANGES);

    half_time = -1.0;
    for (index = 0; index < changes; index = index + 1)
      if (half_time < 0.0 && change_value[index] >= 0.5 * ibat)
        half_time = change_time[index] - first_pulse;
    $display("ibat_a = %.9e", ibat);
    $display("iin_a = %.9e", iin);
    $display("pre = %0d", dut.pre);
    $display("term = %0d", dut.term);
    if (ibat > 0.0 && half_time >= 0.0)
      $display("half_time_s = %.9e", 1.0e-9 * half_time);

    // the cell moved to a second level from the first, whose flag states it keeps through
    // their hysteresis
    if (probe) begin
      bat = probe_bat;
      #(SAMPLE_DELAY);
      if (ibat != ibat)
        $fatal(1, "model_point: the current at the probe level is NaN");
      $display("probe_ibat_a = %.9e", ibat);
      $display("probe_term = %0d", dut.term);
    end
    $finish;
  end

endmodule
