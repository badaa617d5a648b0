// Self-checking testbench of lepcurve_ctrl driving lepcurve_model with the model's own defaults.

`timescale 1ns / 1ps

module lepcurve_ctrl_tb;

  localparam int WIDTH = 20;
  localparam real SCLK_NS = 20.0;
  // SDI and LOAD are valid from 8 ns before to 4 ns after each rising edge. Outside that
  // window SDI holds the other level and LOAD is low, so a register that samples on the
  // falling edge takes the wrong bits.
  localparam real SETUP_NS = 8.0;
  localparam real HOLD_NS = 4.0;
  localparam real VDD = 3.3;
  localparam real VDDD = 1.2;
  localparam real RAMP_NS = 10000.0;
  localparam real STEP_NS = 100.0;
  localparam real TOLERANCE = 1e-9;
  localparam real BOLTZMANN_OVER_Q = 8.617333262e-5;
  localparam real T_REF = 300.15;
  localparam real KELVIN = 273.15;
  localparam int HALF = 0;
  localparam int FULL = 1;
  localparam int TC = 2;

  real        vdd;
  real        vddd;
  real        temp_c;
  logic       range_full;
  logic       pd;
  logic       sclk;
  logic       sdi;
  logic       load;
  logic       rst_n;
  logic [7:0] trim_half;
  logic [7:0] trim_full;
  logic [3:0] trim_tc;
  real        vref;

  int               checks;
  int               failures;
  int               unknown_outputs;
  bit               reset_done;
  logic [WIDTH-1:0] held;

  lepcurve_ctrl ctrl (
      .sclk(sclk),
      .sdi(sdi),
      .load(load),
      .rst_n(rst_n),
      .trim_half(trim_half),
      .trim_full(trim_full),
      .trim_tc(trim_tc)
  );

  lepcurve_model model (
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

  // VREF from the model's equations and parameters, for the codes that were sent
  function automatic real expected_vref(input logic full, input logic signed [7:0] half_code,
                                        input logic signed [7:0] full_code,
                                        input logic signed [3:0] tc_code);
    real t;
    real rise;
    real ratio;
    real ptat;
    real ctat;
    real tap;
    t = temp_c + KELVIN;
    rise = t - T_REF;
    ratio = t / T_REF;
    ptat = model.PTAT_SLOPE * t + model.PTAT_OFFSET + model.PTAT_CURVE * rise ** 2;
    ctat = model.VG0 * (1.0 - ratio) + model.VG_REF * ratio
        - model.VG_ETA * BOLTZMANN_OVER_Q * t * $ln(ratio) + model.VG_CURVE * rise ** 2;
    tap = model.MIRROR_GAIN * (model.R3_R1 * ptat + model.R3_R2 * ctat)
        - model.M7_REF * $exp(rise / model.M7_SCALE) + model.CORE_LINE * (vdd - model.VDD_FIT)
        + model.MIRROR_GAIN * model.TC_STEP * tc_code * model.R3_R1 * ptat;
    if (full)
      return tap * (1.0 + model.LEVEL_STEP_FULL * full_code) + model.OFFSET_FULL
          + model.OFFSET_FULL_SLOPE * rise + model.OFFSET_FULL_CURVE * rise ** 2
          + model.BUFFER_LINE_FULL * (vdd - model.VDD_FIT);
    return model.HALF_RATIO * tap * (1.0 + model.LEVEL_STEP_HALF * half_code) + model.OFFSET_HALF
        + model.OFFSET_HALF_SLOPE * rise + model.OFFSET_HALF_CURVE * rise ** 2
        + model.BUFFER_LINE_HALF * (vdd - model.VDD_FIT);
  endfunction

  // word as the architecture sends it: trim_tc[3] first, trim_half[0] last
  function automatic logic [WIDTH-1:0] word_of(input int knob, input logic [7:0] code);
    case (knob)
      HALF: return {4'b0, 8'b0, code};
      FULL: return {4'b0, code, 8'b0};
      default: return {code[3:0], 8'b0, 8'b0};
    endcase
  endfunction

  task automatic fail(input string message);
    $display("FAIL %s", message);
    failures++;
  endtask

  task automatic count_unknowns(input string when);
    if (!reset_done) return;
    if ($isunknown(trim_half)) begin
      $display("UNKNOWN %s: trim_half %b", when, trim_half);
      unknown_outputs++;
    end
    if ($isunknown(trim_full)) begin
      $display("UNKNOWN %s: trim_full %b", when, trim_full);
      unknown_outputs++;
    end
    if ($isunknown(trim_tc)) begin
      $display("UNKNOWN %s: trim_tc %b", when, trim_tc);
      unknown_outputs++;
    end
    if (vref != vref) begin
      $display("UNKNOWN %s: VREF is not a number", when);
      unknown_outputs++;
    end
  endtask

  task automatic check_lines(input string when, input logic [WIDTH-1:0] expected);
    checks++;
    count_unknowns(when);
    if ({trim_tc, trim_full, trim_half} !== expected)
      fail($sformatf("%s: trim lines %h, expected %h", when, {trim_tc, trim_full, trim_half},
                     expected));
  endtask

  task automatic check_level(input string when, input real expected);
    checks++;
    count_unknowns(when);
    if (!(vref - expected <= TOLERANCE && expected - vref <= TOLERANCE))
      fail($sformatf("%s: VREF %.12f V, expected %.12f V", when, vref, expected));
  endtask

  task automatic check_zero(input string when);
    checks++;
    count_unknowns(when);
    if (vref != 0.0) fail($sformatf("%s: VREF %.9f V, expected 0 V", when, vref));
  endtask

  // VREF in both ranges for a held word
  task automatic check_vref(input string when, input logic [WIDTH-1:0] word);
    range_full = 1'b0;
    #1 check_level($sformatf("%s, 0.3 V range at %0.1f C", when, temp_c),
                   expected_vref(1'b0, word[7:0], word[15:8], word[19:16]));
    range_full = 1'b1;
    #1 check_level($sformatf("%s, 0.6 V range at %0.1f C", when, temp_c),
                   expected_vref(1'b1, word[7:0], word[15:8], word[19:16]));
  endtask

  task automatic check_untrimmed(input string when);
    check_vref(when, '0);
  endtask

  // serial interface
  task automatic cycle(input logic data, input logic strobe);
    sdi = data;
    load = strobe;
    #(SETUP_NS) sclk = 1'b1;
    #(HOLD_NS);
    sdi = ~data;
    load = 1'b0;
    #(SCLK_NS / 2.0 - HOLD_NS) sclk = 1'b0;
    #(SCLK_NS / 2.0 - SETUP_NS);
  endtask

  task automatic shift_word(input logic [WIDTH-1:0] word, input bit watch_lines);
    for (int k = WIDTH - 1; k >= 0; k--) begin
      cycle(word[k], 1'b0);
      if (watch_lines) check_lines($sformatf("bit %0d shifted without LOAD", k), held);
    end
  endtask

  // LOAD for one rising edge, SDI high so that a shift during LOAD shows at the next one.
  // The lines must keep their word until that edge and change right after it.
  task automatic strobe_load(input string when, input logic [WIDTH-1:0] word);
    sdi = 1'b1;
    load = 1'b1;
    #(SETUP_NS - 1.0) check_lines($sformatf("%s, 1 ns before the LOAD edge", when), held);
    #1 sclk = 1'b1;
    #1 check_lines($sformatf("%s, 1 ns after the LOAD edge", when), word);
    #(HOLD_NS - 1.0);
    sdi = 1'b0;
    load = 1'b0;
    #(SCLK_NS / 2.0 - HOLD_NS) sclk = 1'b0;
    #(SCLK_NS / 2.0 - SETUP_NS);
    held = word;
    #(SCLK_NS) check_lines($sformatf("%s, after LOAD fell", when), word);
  endtask

  task automatic load_word(input string when, input logic [WIDTH-1:0] word);
    shift_word(word, 1'b0);
    strobe_load(when, word);
    strobe_load($sformatf("%s, LOAD again without new bits", when), word);
  endtask

  task automatic try_code(input int knob, input logic [7:0] code);
    logic [WIDTH-1:0] word;
    string when;
    word = word_of(knob, code);
    case (knob)
      HALF: when = $sformatf("trim_half %h", code);
      FULL: when = $sformatf("trim_full %h", code);
      default: when = $sformatf("trim_tc %h", code[3:0]);
    endcase
    load_word(when, word);
    check_vref(when, word);
    if (knob == TC) begin
      temp_c = -40.0;
      check_vref(when, word);
      temp_c = 125.0;
      check_vref(when, word);
      temp_c = 27.0;
    end
  endtask

  // positive and negative full scale, a walking single bit and 0
  task automatic sweep_knob(input int knob, input int width);
    logic [7:0] top;
    top = 8'(1 << (width - 1));
    try_code(knob, top - 8'd1);
    try_code(knob, top);
    for (int k = 0; k < width; k++) try_code(knob, 8'(1 << k));
    try_code(knob, 8'd0);
  endtask

  // VDD ramp inside the start-up delay, or VDDD ramp with RST_N low and VREF running
  task automatic ramp(input bit digital, input real to);
    for (int k = 1; k <= int'(RAMP_NS / STEP_NS); k++) begin
      #(STEP_NS);
      if (digital) begin
        vddd = to * k * STEP_NS / RAMP_NS;
        check_untrimmed($sformatf("VDDD at %.3f V, RST_N low", vddd));
      end else begin
        vdd = to * k * STEP_NS / RAMP_NS;
        #1 check_zero($sformatf("VDD at %.3f V", vdd));
      end
    end
  endtask

  initial begin
    logic [WIDTH-1:0] mixed;
    checks = 0;
    failures = 0;
    unknown_outputs = 0;
    reset_done = 1'b0;
    held = '0;
    vdd = 0.0;
    vddd = 0.0;
    temp_c = 27.0;
    range_full = 1'b1;
    pd = 1'b0;
    sclk = 1'b0;
    sdi = 1'b0;
    load = 1'b0;

    // VDD up with VDDD at 0 V, the flip-flops and RST_N still unknown
    ramp(1'b0, VDD);
    #(model.STARTUP_DELAY_NS);
    check_untrimmed("VDD up, VDDD at 0 V");

    // VDDD rising with RST_N low (pin rule P4)
    rst_n = 1'b0;
    ramp(1'b1, VDDD);
    check_untrimmed("VDDD up, RST_N low");
    check_lines("VDDD up, RST_N low", '0);

    // reset released: no output unknown, and the shift register is clear too
    #(STEP_NS) rst_n = 1'b1;
    reset_done = 1'b1;
    #(STEP_NS) check_lines("RST_N released", '0);
    check_untrimmed("RST_N released");
    strobe_load("LOAD right after the reset", '0);
    check_untrimmed("LOAD right after the reset");

    // every knob on its own
    sweep_knob(HALF, 8);
    sweep_knob(FULL, 8);
    sweep_knob(TC, 4);

    // all three fields in one word
    mixed = {4'hb, 8'hc3, 8'h5a};
    load_word("mixed word", mixed);
    check_vref("mixed word", mixed);

    // 20 bits without LOAD leave the lines alone, and a LOAD then takes them
    shift_word(~mixed, 1'b1);
    check_vref("20 bits shifted without LOAD", mixed);
    strobe_load("LOAD after 20 bits", ~mixed);
    check_vref("LOAD after 20 bits", ~mixed);

    // RST_N low clears every code
    load_word("before the reset", mixed);
    #(STEP_NS) rst_n = 1'b0;
    held = '0;
    #1 check_lines("RST_N low", '0);
    check_untrimmed("RST_N low");
    #(STEP_NS) rst_n = 1'b1;
    #(STEP_NS) strobe_load("LOAD after RST_N", '0);

    // VDDD at 0 V: the codes and PD are read as low
    load_word("before VDDD falls", mixed);
    vddd = 0.0;
    #(STEP_NS) check_untrimmed("VDDD at 0 V with a code loaded");
    pd = 1'b1;
    #(STEP_NS) check_untrimmed("VDDD at 0 V with PD high");
    pd = 1'b0;
    rst_n = 1'b0;
    held = '0;
    ramp(1'b1, VDDD);
    #(STEP_NS) rst_n = 1'b1;
    #(STEP_NS) check_lines("VDDD back with RST_N low", '0);
    check_untrimmed("VDDD back with RST_N low");

    // power-down and wake-up with a code loaded
    load_word("before PD", mixed);
    pd = 1'b1;
    #(STEP_NS) check_zero("PD high");
    range_full = 1'b0;
    #1 check_zero("PD high, 0.3 V range");
    range_full = 1'b1;
    pd = 1'b0;
    #(model.WAKE_DELAY_NS - 1.0) check_zero("1 ns before the wake-up delay");
    #2 check_level("1 ns after the wake-up delay",
                   expected_vref(1'b1, mixed[7:0], mixed[15:8], mixed[19:16]));
    check_vref("after the wake-up", mixed);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (failures == 0 && unknown_outputs == 0) $display("lepcurve_ctrl_tb: PASS");
    else $display("lepcurve_ctrl_tb: FAIL");
    $finish;
  end

endmodule
