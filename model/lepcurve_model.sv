// lepcurve_model: real-number model of the lepcurve reference for Icarus and Verilator.
// VREF is built from the same terms as the circuit: the PTAT voltage across R1 and the
// gate voltage VG across R2, both copied into R3, less the current that M7 leaks off
// R3's top, then the buffer's offset and the supply's line terms. VREF is held at 0 V
// until VDD has stayed above VDD_START for the start-up delay, and while RANGE is unknown.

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
    parameter real STARTUP_DELAY_NS = 50000.0
) (
    input  real  vdd,
    input  real  temp_c,
    input  logic range_full,
    output real  vref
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

  // tap, buffer offset and line of the selected range
  function automatic real settled_vref(input real celsius, input real supply, input logic full);
    real t;
    real rise;
    t = celsius + KELVIN;
    rise = t - T_REF;
    if (full)
      return full_tap_volts(t, supply) + OFFSET_FULL + OFFSET_FULL_SLOPE * rise
          + OFFSET_FULL_CURVE * rise ** 2 + BUFFER_LINE_FULL * (supply - VDD_FIT);
    return HALF_RATIO * full_tap_volts(t, supply) + OFFSET_HALF + OFFSET_HALF_SLOPE * rise
        + OFFSET_HALF_CURVE * rise ** 2 + BUFFER_LINE_HALF * (supply - VDD_FIT);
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

  assign vref = started && !$isunknown(range_full) ? settled_vref(temp_c, vdd, range_full) : 0.0;

endmodule
