// lepcurve_model: real-number model of the lepcurve reference for Icarus and Verilator.
// VREF is built from the same terms as the circuit: the PTAT voltage across R1 and the
// gate voltage VG across R2, both copied into R3, less the current that M7 leaks off
// R3's top, then the buffer's offset and the supply's line terms. The trim codes add a
// share of the PTAT term and scale the selected tap. VREF is held at 0 V until VDD has
// stayed above VDD_START for the start-up delay, while PD is high and for the wake-up
// delay after it falls, and while RANGE, PD or a code bit is unknown.

`timescale 1ns / 1ps

module lepcurve_model #(
    // supply at which the temperature terms were fitted
    parameter real VDD_FIT = 3.3,
    // R3 against R1 and R2, in rhigh units
    parameter real R3_R1 = 30.0 / 14.0,
    parameter real R3_R2 = 30.0 / 40.0,
    // V(R1) = PTAT_SLOPE T + PTAT_OFFSET + PTAT_CURVE (T - Tref)^2
    parameter real PTAT_SLOPE = 1.82e-4,
    parameter real PTAT_OFFSET = 0.0,
    parameter real PTAT_CURVE = 0.0,
    // VG = VG0 (1 - T/Tref) + VG_REF T/Tref - VG_ETA vT ln(T/Tref) + VG_CURVE (T - Tref)^2
    parameter real VG0 = 0.73,
    parameter real VG_REF = 0.61,
    parameter real VG_ETA = 0.0,
    parameter real VG_CURVE = 0.0,
    // mirror gain of both copies, and M7's drop across R3, M7_REF exp((T - Tref)/M7_SCALE)
    parameter real MIRROR_GAIN = 1.0,
    parameter real M7_REF = 0.0,
    parameter real M7_SCALE = 40.0,
    // tap_half over tap_full
    parameter real HALF_RATIO = 0.5,
    // full tap against VDD, V/V
    parameter real CORE_LINE = 0.0,
    // buffer offset of each range: OFFSET + SLOPE (T - Tref) + CURVE (T - Tref)^2, and its line
    parameter real OFFSET_HALF = 0.0,
    parameter real OFFSET_HALF_SLOPE = 0.0,
    parameter real OFFSET_HALF_CURVE = 0.0,
    parameter real BUFFER_LINE_HALF = 0.0,
    parameter real OFFSET_FULL = 0.0,
    parameter real OFFSET_FULL_SLOPE = 0.0,
    parameter real OFFSET_FULL_CURVE = 0.0,
    parameter real BUFFER_LINE_FULL = 0.0,
    // start-up: VDD above VDD_START for STARTUP_DELAY_NS before VREF is valid
    parameter real VDD_START = 1.6,
    parameter real STARTUP_DELAY_NS = 50000.0,
    // wake-up: PD low for WAKE_DELAY_NS before VREF is valid
    parameter real WAKE_DELAY_NS = 50000.0,
    // below this VDDD the level shifters give a low output, so PD and every code read as 0
    parameter real VDDD_MIN = 0.54,
    // The trim steps are design values until a trim circuit is fitted. A level code
    // scales its tap by 0.13% a step, -16.6% to +16.5% over the code, and a TC code
    // adds TC_STEP of R3's PTAT term a step.
    parameter real LEVEL_STEP_HALF = 0.0013,
    parameter real LEVEL_STEP_FULL = 0.0013,
    // 5.7 uV/K (9.5 ppm/C of 0.6 V) over R3_R1 PTAT_SLOPE at tt, 3.88e-4 V/K (0.116 V at 300 K)
    parameter real TC_STEP = 0.0147
) (
    input  real        vdd,
    input  real        vddd,
    input  real        temp_c,
    input  logic       range_full,
    input  logic       pd,
    input  logic [7:0] trim_half,
    input  logic [7:0] trim_full,
    input  logic [3:0] trim_tc,
    output real        vref
);

  localparam real BOLTZMANN_OVER_Q = 8.617333262e-5;
  localparam real T_REF = 300.15;
  localparam real KELVIN = 273.15;
  // A wait shorter than the time precision rounds to zero and would never end.
  localparam real PRECISION_NS = 0.001;

  logic supply_good;
  logic started;
  real  rise_time;
  real  held_rise;

  logic       digital_up;
  logic       pd_read;
  logic [7:0] half_read;
  logic [7:0] full_read;
  logic [3:0] tc_read;
  bit         powered_down;
  logic       awake;
  real        release_time;
  real        woken_release;

  // terms of the core
  function automatic real ptat_volts(input real t);
    return PTAT_SLOPE * t + PTAT_OFFSET + PTAT_CURVE * (t - T_REF) ** 2;
  endfunction

  function automatic real ctat_volts(input real t);
    real ratio;
    ratio = t / T_REF;
    return VG0 * (1.0 - ratio) + VG_REF * ratio - VG_ETA * BOLTZMANN_OVER_Q * t * $ln(ratio)
        + VG_CURVE * (t - T_REF) ** 2;
  endfunction

  function automatic real full_tap_volts(input real t, input real supply);
    return MIRROR_GAIN * (R3_R1 * ptat_volts(t) + R3_R2 * ctat_volts(t))
        - M7_REF * $exp((t - T_REF) / M7_SCALE) + CORE_LINE * (supply - VDD_FIT);
  endfunction

  // TC code: a share of R3's PTAT current added to the full tap
  function automatic real trimmed_tap_volts(input real t, input real supply,
                                            input logic signed [3:0] tc_code);
    return full_tap_volts(t, supply) + MIRROR_GAIN * TC_STEP * tc_code * R3_R1 * ptat_volts(t);
  endfunction

  // tap, level code, buffer offset and line of the selected range
  function automatic real settled_vref(input real celsius, input real supply, input logic full,
                                       input logic signed [7:0] half_code,
                                       input logic signed [7:0] full_code,
                                       input logic signed [3:0] tc_code);
    real t;
    real rise;
    t = celsius + KELVIN;
    rise = t - T_REF;
    if (full)
      return trimmed_tap_volts(t, supply, tc_code) * (1.0 + LEVEL_STEP_FULL * full_code)
          + OFFSET_FULL + OFFSET_FULL_SLOPE * rise + OFFSET_FULL_CURVE * rise ** 2
          + BUFFER_LINE_FULL * (supply - VDD_FIT);
    return HALF_RATIO * trimmed_tap_volts(t, supply, tc_code) * (1.0 + LEVEL_STEP_HALF * half_code)
        + OFFSET_HALF + OFFSET_HALF_SLOPE * rise + OFFSET_HALF_CURVE * rise ** 2
        + BUFFER_LINE_HALF * (supply - VDD_FIT);
  endfunction

  // start-up timer
  assign supply_good = vdd >= VDD_START;

  initial begin
    rise_time = -1.0;
    held_rise = -2.0;
  end

  always @(posedge supply_good) rise_time <= $realtime;

  // A dip below VDD_START during the wait moves rise_time, so the wait is
  // stretched to the last rise before the delay is taken as held.
  initial
    forever begin
      @(posedge supply_good);
      #(STARTUP_DELAY_NS);
      // verilator lint_off ZERODLY
      while (supply_good && rise_time + STARTUP_DELAY_NS - $realtime >= PRECISION_NS)
        #(rise_time + STARTUP_DELAY_NS - $realtime);
      // verilator lint_on ZERODLY
      held_rise = rise_time;
    end

  assign started = supply_good && held_rise == rise_time;

  // level shifters
  assign digital_up = vddd >= VDDD_MIN;
  assign pd_read = digital_up ? pd : 1'b0;
  assign half_read = digital_up ? trim_half : '0;
  assign full_read = digital_up ? trim_full : '0;
  assign tc_read = digital_up ? trim_tc : '0;

  // wake-up timer, restarted by every fall of PD as the start-up timer is by a rise of VDD.
  // An unknown PD holds VREF at 0 V but starts no wait.
  assign powered_down = pd_read === 1'b1;

  initial begin
    release_time = -1.0;
    woken_release = -1.0;
  end

  always @(negedge powered_down) release_time <= $realtime;

  initial
    forever begin
      @(negedge powered_down);
      #(WAKE_DELAY_NS);
      // verilator lint_off ZERODLY
      while (!powered_down && release_time + WAKE_DELAY_NS - $realtime >= PRECISION_NS)
        #(release_time + WAKE_DELAY_NS - $realtime);
      // verilator lint_on ZERODLY
      woken_release = release_time;
    end

  assign awake = !powered_down && woken_release == release_time;

  assign vref = started && awake && !$isunknown({range_full, pd_read, half_read, full_read, tc_read})
      ? settled_vref(temp_c, vdd, range_full, half_read, full_read, tc_read) : 0.0;

endmodule
