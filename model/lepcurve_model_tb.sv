// Self-checking testbench of lepcurve_model with one corner's fitted coefficients.

`timescale 1ns / 1ps
`include "lepcurve_coefficients.svh"

module lepcurve_model_tb;

  localparam real RAMP_NS = 10000.0;
  localparam real STEP_NS = 100.0;
  localparam real FIT_TOLERANCE = 1e-6;
  localparam int TEMPERATURES = 4;
  localparam real VDDD = 1.2;

  real        vdd;
  real        vddd;
  real        temp_c;
  logic       range_full;
  logic       pd;
  logic [7:0] trim_half;
  logic [7:0] trim_full;
  logic [3:0] trim_tc;
  real        vref;
  int         errors;

  lepcurve_model #(`LEPCURVE_COEFFICIENTS) dut (
      .vdd(vdd),
      .vddd(vddd),
      .temp_c(temp_c),
      .range_full(range_full),
      .pd(pd),
      .trim_half(trim_half),
      .trim_full(trim_full),
      .trim_tc(trim_tc),
      .vref(vref)
  );

  function automatic real check_temp(input int k);
    case (k)
      0: return -40.0;
      1: return 27.0;
      2: return 85.0;
      default: return 125.0;
    endcase
  endfunction

  // VREF of the fit at the check temperatures
  function automatic real fitted(input logic full, input int k);
    if (full)
      case (k)
        0: return `LEPCURVE_EXPECTED_FULL_0;
        1: return `LEPCURVE_EXPECTED_FULL_1;
        2: return `LEPCURVE_EXPECTED_FULL_2;
        default: return `LEPCURVE_EXPECTED_FULL_3;
      endcase
    case (k)
      0: return `LEPCURVE_EXPECTED_HALF_0;
      1: return `LEPCURVE_EXPECTED_HALF_1;
      2: return `LEPCURVE_EXPECTED_HALF_2;
      default: return `LEPCURVE_EXPECTED_HALF_3;
    endcase
  endfunction

  task automatic expect_zero(input string when);
    if (vref != 0.0) begin
      $display("FAIL %s: VREF %.6f V, expected 0 V", when, vref);
      errors++;
    end
  endtask

  task automatic expect_level(input string when, input real expected);
    if (vref != vref || vref - expected > FIT_TOLERANCE || expected - vref > FIT_TOLERANCE) begin
      $display("FAIL %s: VREF %.6f V, fitted %.6f V", when, vref, expected);
      errors++;
    end
  endtask

  task automatic ramp_supply(input real from, input real to);
    real steps;
    steps = RAMP_NS / STEP_NS;
    for (int k = 1; k <= int'(steps); k++) begin
      #(STEP_NS);
      vdd = from + (to - from) * k / steps;
    end
  endtask

  // start-up delay measured from the step where VDD passes VDD_START
  task automatic check_startup(input string when);
    real rise;
    rise = $realtime;
    while (vref == 0.0 && $realtime - rise < 10.0 * `LEPCURVE_STARTUP_NS + RAMP_NS) #(STEP_NS / 10.0);
    if (vref == 0.0) begin
      $display("FAIL %s: VREF never started", when);
      errors++;
    end else if ($realtime - rise < `LEPCURVE_STARTUP_NS - STEP_NS) begin
      $display("FAIL %s: VREF started %.1f ns after the supply, before the delay %.1f ns", when,
               $realtime - rise, `LEPCURVE_STARTUP_NS);
      errors++;
    end
  endtask

  task automatic check_temperatures();
    for (int k = 0; k < TEMPERATURES; k++) begin
      temp_c = check_temp(k);
      range_full = 1'b0;
      #1;
      $display("vref range=half temp=%0.1f value=%.9f", temp_c, vref);
      expect_level($sformatf("half range at %0.1f C", temp_c), fitted(1'b0, k));
      range_full = 1'b1;
      #1;
      $display("vref range=full temp=%0.1f value=%.9f", temp_c, vref);
      expect_level($sformatf("full range at %0.1f C", temp_c), fitted(1'b1, k));
    end
  endtask

  // VREF held at 0 V for exactly the wake-up delay after the release
  task automatic check_wake(input string when);
    #(`LEPCURVE_WAKE_NS - 1.0) expect_zero($sformatf("1 ns before the wake-up delay, %s", when));
    #2 expect_level($sformatf("1 ns after the wake-up delay, %s", when), fitted(1'b1, 1));
  endtask

  initial begin
    errors = 0;
    vdd = 0.0;
    vddd = VDDD;
    pd = 1'b0;
    trim_half = '0;
    trim_full = '0;
    trim_tc = '0;
    temp_c = 27.0;
`ifdef VERILATOR
    // two-state simulation: RANGE starts low, and the unknown cases run in Icarus only
    range_full = 1'b0;
    $display("note: RANGE unknown at power-up and floating, and PD and a code bit unknown, are not run in Verilator (two-state)");
`else
    range_full = 1'bx;
`endif

    // power-up, RANGE still unknown
    #1;
    expect_zero("at power-up");
    if (dut.started !== 1'b0) begin
      $display("FAIL at power-up: started is %b", dut.started);
      errors++;
    end

    // supply ramp to the corner's supply
    range_full = 1'b1;
    fork
      ramp_supply(0.0, `LEPCURVE_VDD);
      begin
        wait (vdd >= 1.6);
        check_startup("first ramp");
      end
    join
    #(10.0 * `LEPCURVE_STARTUP_NS);
    check_temperatures();

    // RANGE changes while running
    temp_c = 27.0;
    range_full = 1'b0;
    #1 expect_level("RANGE low", fitted(1'b0, 1));
    range_full = 1'b1;
    #1 expect_level("RANGE high", fitted(1'b1, 1));
`ifndef VERILATOR
    range_full = 1'bz;
    #1 expect_zero("RANGE floating");
    range_full = 1'b1;
    #1 expect_level("RANGE driven again", fitted(1'b1, 1));
`endif

    // supply below 1.7 V, then back
    vdd = 1.5;
    #(STEP_NS) expect_zero("supply at 1.5 V");
    vdd = `LEPCURVE_VDD;
    #(`LEPCURVE_STARTUP_NS / 2.0) expect_zero("half the delay after the supply returned");
    #(`LEPCURVE_STARTUP_NS) expect_level("after the supply returned", fitted(1'b1, 1));

    // short dip while starting: the delay counts from the last rise
    vdd = 1.0;
    #(STEP_NS) vdd = `LEPCURVE_VDD;
    #(`LEPCURVE_STARTUP_NS * 0.6) vdd = 1.0;
    #(STEP_NS) vdd = `LEPCURVE_VDD;
    #(`LEPCURVE_STARTUP_NS * 0.6) expect_zero("0.6 delays after a second dip");
    #(`LEPCURVE_STARTUP_NS * 0.6) expect_level("1.2 delays after a second dip", fitted(1'b1, 1));

    // power-down and wake-up
    pd = 1'b1;
    #(STEP_NS) expect_zero("PD high");
    pd = 1'b0;
    check_wake("PD released");

    // a PD pulse during the wait restarts it
    pd = 1'b1;
    #(STEP_NS) pd = 1'b0;
    #(`LEPCURVE_WAKE_NS * 0.6) pd = 1'b1;
    #(STEP_NS) pd = 1'b0;
    check_wake("PD pulsed during the wait");

    // VDDD at 0 V: PD and the codes read as low
    vddd = 0.0;
    #(STEP_NS) pd = 1'b1;
    trim_full = 8'h7f;
    trim_tc = 4'h7;
    #(STEP_NS) expect_level("VDDD at 0 V with PD high and codes set", fitted(1'b1, 1));
    trim_full = '0;
    trim_tc = '0;
    vddd = VDDD;
    #(STEP_NS) expect_zero("VDDD back with PD high");
    vddd = 0.0;
    check_wake("VDDD removed with PD high");
    pd = 1'b0;
    vddd = VDDD;
    #(STEP_NS) expect_level("VDDD back with PD low", fitted(1'b1, 1));
`ifndef VERILATOR
    pd = 1'bx;
    #1 expect_zero("PD unknown");
    pd = 1'b0;
    #1 expect_level("PD driven low again", fitted(1'b1, 1));
    trim_tc = 4'b0x00;
    #1 expect_zero("a TC code bit unknown");
    trim_tc = '0;
    #1 expect_level("TC code driven again", fitted(1'b1, 1));
`endif

    if (errors == 0) $display("lepcurve_model_tb: PASS (%s)", `LEPCURVE_CORNER);
    else $fatal(1, "lepcurve_model_tb: FAIL, %0d errors (%s)", errors, `LEPCURVE_CORNER);
    $finish;
  end

endmodule
