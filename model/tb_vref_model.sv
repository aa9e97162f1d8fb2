// =============================================================================
// tb_vref_model.sv -- self-checking testbench of the reference model
// =============================================================================
`timescale 1ns/1ps

module tb_vref_model;

  // ---------------------------------------------------------------------------
  // Design constants and limits
  // ---------------------------------------------------------------------------
  localparam real N_DESIGN         = 8.0;
  localparam real K_DESIGN         = 2.0 / 3.0;
  localparam real R1_UNITS_DESIGN  = 10.0;
  localparam real RLS_UNITS_DESIGN = 12.0;
  localparam real RSB_UNITS_DESIGN = 23.0;
  localparam int  RSB_FIXED_DESIGN = 0;
  localparam int  SEGMENTS_DESIGN  = 64;
  localparam real UNTRIMMED_RS_R1  = 2.8;             // RS of 28 units before the trim string
  localparam real BOLTZMANN_OVER_Q = 8.617333262e-5;  // V/K
  localparam real EXACT            = 1.0e-9;          // V, no settle residue
  localparam real LINE_TOLERANCE   = 1.0e-6;          // V
  localparam real BAND             = 0.01;            // share of the static value
  localparam real SUPPLY_LOW       = 0.9;             // V, specified range
  localparam real SUPPLY_HIGH      = 1.32;            // V
  localparam real DROPOUT_MARGIN   = 0.5e-3;          // V, either side of the law
  localparam real QUIET_NS         = 200.0e3;         // settled, nothing changes

  // rppd units and trim segments, drawn sizes and the kit's model terms
  localparam real SHEET            = 260.0;           // Ohm/sq
  localparam real CONTACT          = 35.0;            // Ohm um, one contact
  localparam real WIDTH            = 1.2;             // um, drawn, RS, R1 and trim
  localparam real LEVEL_WIDTH      = 0.5;             // um, drawn, Rls
  localparam real BODY_WIDENING    = 0.012;           // um, electrical over drawn
  localparam real UNIT_LENGTH      = 30.0;            // um
  localparam real LEVEL_LENGTH     = 25.0;            // um
  localparam real SEGMENT_LENGTH   = 4.5;             // um
  localparam real TC1              = 170.0e-6;        // 1/C, body
  localparam real TC2              = 0.4e-6;          // 1/C^2, body
  localparam real TC1_CONTACT      = -950.0e-6;       // 1/C

  // terms of a second model, with every fitted term in use
  localparam real FIT_T0_C        = 25.0;
  localparam real FIT_G0          = 1.012;
  localparam real FIT_G1          = 0.031;
  localparam real FIT_G2          = -0.017;
  localparam real FIT_LS0         = 1.21;
  localparam real FIT_LS1         = 0.047;
  localparam real FIT_LS2         = 0.022;
  localparam real FIT_VX          = 0.93;
  localparam real FIT_VSG0        = 0.405;
  localparam real FIT_ETA         = 1.6;
  localparam real FIT_LINE_SLOPE  = 0.0035;
  localparam real FIT_VDD_FIT     = 1.1;
  localparam real FIT_VDD_MIN     = 0.70;
  localparam real FIT_VDD_MIN_TC1 = 4.0e-4;
  localparam real FIT_VDD_MIN_TC2 = 6.0e-7;

  // ---------------------------------------------------------------------------
  // Models under test
  // ---------------------------------------------------------------------------
  real        vdd    = 0.0;
  real        temp_c = 27.0;
  logic       en     = 1'b0;
  logic [5:0] trim   = 6'd0;
  real        vref;
  real        vref_fitted;

  vref_model dut (.vdd(vdd), .temp_c(temp_c), .en(en), .trim(trim), .vref(vref));

  vref_model #(
    .T0_C(FIT_T0_C), .VR1_G0(FIT_G0), .VR1_G1(FIT_G1), .VR1_G2(FIT_G2),
    .VLS_G0(FIT_LS0), .VLS_G1(FIT_LS1), .VLS_G2(FIT_LS2),
    .VSG_VX(FIT_VX), .VSG_VSG0(FIT_VSG0), .VSG_ETA(FIT_ETA),
    .LINE_SLOPE(FIT_LINE_SLOPE), .VDD_FIT(FIT_VDD_FIT),
    .VDD_MIN(FIT_VDD_MIN), .VDD_MIN_TC1(FIT_VDD_MIN_TC1), .VDD_MIN_TC2(FIT_VDD_MIN_TC2),
    .DELAY_NS(1000.0), .TAU_NS(500.0)
  ) fitted (.vdd(vdd), .temp_c(temp_c), .en(en), .trim(trim), .vref(vref_fitted));

  // ---------------------------------------------------------------------------
  // Reference equation
  // ---------------------------------------------------------------------------
  function automatic real resistor(input real length, input real width, input real celsius);
    real dt;
    dt = celsius - 27.0;
    return SHEET * length / (width + BODY_WIDENING) * (1.0 + TC1 * dt + TC2 * dt * dt)
           + 2.0 * CONTACT / width * (1.0 + TC1_CONTACT * dt);
  endfunction

  function automatic real rs_r1_design(input int code, input real celsius);
    return (RSB_UNITS_DESIGN * resistor(UNIT_LENGTH, WIDTH, celsius)
            + (RSB_FIXED_DESIGN + SEGMENTS_DESIGN / 2 + code) * resistor(SEGMENT_LENGTH, WIDTH, celsius))
           / (R1_UNITS_DESIGN * resistor(UNIT_LENGTH, WIDTH, celsius));
  endfunction

  function automatic real r1_rls_design(input real celsius);
    return R1_UNITS_DESIGN * resistor(UNIT_LENGTH, WIDTH, celsius)
           / (RLS_UNITS_DESIGN * resistor(LEVEL_LENGTH, LEVEL_WIDTH, celsius));
  endfunction

  function automatic real equation(
    input real celsius, input real supply, input int code, input real t0_c,
    input real g0, input real g1, input real g2,
    input real ls0, input real ls1, input real ls2,
    input real vx, input real vsg0, input real eta,
    input real line_slope, input real vdd_fit
  );
    real kelvin, kelvin_fit, x, ut, drop, shift, source_gate;
    kelvin      = celsius + 273.15;
    kelvin_fit  = t0_c + 273.15;
    x           = kelvin / kelvin_fit - 1.0;
    ut          = BOLTZMANN_OVER_Q * kelvin;
    drop        = ut * $ln(N_DESIGN) * (g0 + x * (g1 + x * g2));
    shift       = ut * $ln(N_DESIGN) * (ls0 + x * (ls1 + x * ls2));
    source_gate = vx - (vx - vsg0) * kelvin / kelvin_fit - eta * ut * ($ln(kelvin) - $ln(kelvin_fit));
    return source_gate + K_DESIGN * rs_r1_design(code, celsius) * (drop + r1_rls_design(celsius) * shift)
           + line_slope * (supply - vdd_fit);
  endfunction

  function automatic real expected_coded(input real celsius, input real supply, input int code);
    return equation(celsius, supply, code, dut.T0_C, dut.VR1_G0, dut.VR1_G1, dut.VR1_G2,
                    dut.VLS_G0, dut.VLS_G1, dut.VLS_G2, dut.VSG_VX, dut.VSG_VSG0, dut.VSG_ETA, dut.LINE_SLOPE, dut.VDD_FIT);
  endfunction

  // code 0, which the sequence keeps outside its trim checks
  function automatic real expected_static(input real celsius, input real supply);
    return expected_coded(celsius, supply, 0);
  endfunction

  function automatic real expected_fitted(input real celsius, input real supply);
    return equation(celsius, supply, 0, FIT_T0_C, FIT_G0, FIT_G1, FIT_G2,
                    FIT_LS0, FIT_LS1, FIT_LS2, FIT_VX, FIT_VSG0, FIT_ETA, FIT_LINE_SLOPE, FIT_VDD_FIT);
  endfunction

  // lowest supply that holds the output, against temperature
  function automatic real dropout_law(input real celsius, input real t0_c,
                                      input real vdd_min, input real tc1, input real tc2);
    return vdd_min + tc1 * (celsius - t0_c) + tc2 * (celsius - t0_c) ** 2;
  endfunction

  function automatic real expected_dropout(input real celsius);
    return dropout_law(celsius, dut.T0_C, dut.VDD_MIN, dut.VDD_MIN_TC1, dut.VDD_MIN_TC2);
  endfunction

  function automatic real fitted_dropout(input real celsius);
    return dropout_law(celsius, FIT_T0_C, FIT_VDD_MIN, FIT_VDD_MIN_TC1, FIT_VDD_MIN_TC2);
  endfunction

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  int passed = 0;
  int failed = 0;

  // inf - inf and NaN - NaN are both NaN, which equals nothing
  function automatic bit finite(input real value);
    return value - value == 0.0;
  endfunction

  function automatic real distance(input real a, input real b);
    return a > b ? a - b : b - a;
  endfunction

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  task automatic check_output(input string name, input real value, input real expected,
                             input real tolerance);
    check(name, finite(value) && distance(value, expected) <= tolerance,
          $sformatf("vref %0.9f V, expected %0.9f V within %0.1e V", value, expected, tolerance));
  endtask

  task automatic check_vref(input string name, input real expected, input real tolerance);
    check_output(name, vref, expected, tolerance);
  endtask

  // ---------------------------------------------------------------------------
  // Output monitor
  // ---------------------------------------------------------------------------
  // Sample halfway between whole nanoseconds. Stimulus moves on whole
  // nanoseconds only, so every sample sees the model's answer to it.
  int samples        = 0;
  int nonfinite      = 0;
  int live_while_off = 0;

  initial begin
    #0.5;
    forever begin
      samples++;
      if (!finite(vref) || !finite(vref_fitted))
        nonfinite++;
      if ((en !== 1'b1 || vdd < expected_dropout(temp_c)) && vref != 0.0)
        live_while_off++;
      if ((en !== 1'b1 || vdd < fitted_dropout(temp_c)) && vref_fitted != 0.0)
        live_while_off++;
      #1;
    end
  end

  // ---------------------------------------------------------------------------
  // Stimulus helpers
  // ---------------------------------------------------------------------------
  real settled_ns;

  task automatic wait_until(input real time_ns);
    if ($ceil(time_ns) > $realtime)
      #($ceil(time_ns) - $realtime);
  endtask

  task automatic hold(input real duration_ns);
    wait_until($realtime + duration_ns);
  endtask

  // vdd from its present value to target in 100 steps over a quarter of the
  // start-up delay, so the ramp ends before the delay checks, recording the
  // step at which vdd reaches the dropout law
  task automatic ramp_vdd(input real target, output real crossed_ns);
    real first;
    first      = vdd;
    crossed_ns = -1.0;
    for (int step = 1; step <= 100; step++) begin
      hold(dut.DELAY_NS / 400.0);
      vdd = first + (target - first) * step / 100.0;
      if (crossed_ns < 0.0 && vdd >= expected_dropout(temp_c))
        crossed_ns = $realtime;
    end
  endtask

  // delay, rise, 1 % band and final value after the sequence began at start_ns
  task automatic check_start_up(input string name, input real start_ns);
    real value;
    value = expected_static(temp_c, vdd);

    wait_until(start_ns + dut.DELAY_NS / 2.0);
    check_vref({name, "_delay_zero"}, 0.0, 0.0);
    wait_until(start_ns + $floor(dut.DELAY_NS) - 1.0);
    check_vref({name, "_delay_end_zero"}, 0.0, 0.0);

    wait_until(start_ns + dut.DELAY_NS + dut.TAU_NS);
    check_vref({name, "_rise"}, value * (1.0 - $exp(-1.0)), BAND * value);
    wait_until(start_ns + dut.DELAY_NS + 5.0 * dut.TAU_NS);
    check_vref({name, "_band"}, value, BAND * value);
    wait_until(start_ns + settled_ns);
    check_vref({name, "_settled"}, value, EXACT);
  endtask

  // Once both models have settled, nothing may wake them until an input
  // changes.
  task automatic check_quiet(input string name);
    int count, count_fitted;
    count        = dut.updates;
    count_fitted = fitted.updates;
    hold(QUIET_NS);
    check({name, "_quiet"}, dut.updates == count && fitted.updates == count_fitted,
          $sformatf("%0d and %0d updates over %0.0f ns", dut.updates - count,
                    fitted.updates - count_fitted, QUIET_NS));
  endtask

  // settled output just above the law, none just below, for both models
  task automatic check_dropout(input string name, input real celsius);
    temp_c = celsius;
    vdd    = expected_dropout(celsius) + DROPOUT_MARGIN;
    hold(settled_ns);
    check_vref({name, "_above"}, expected_static(celsius, vdd), EXACT);
    vdd = expected_dropout(celsius) - DROPOUT_MARGIN;
    hold(1.0);
    check_vref({name, "_below_zero"}, 0.0, 0.0);

    vdd = fitted_dropout(celsius) + DROPOUT_MARGIN;
    hold(settled_ns);
    check_output({name, "_fitted_above"}, vref_fitted, expected_fitted(celsius, vdd), EXACT);
    vdd = fitted_dropout(celsius) - DROPOUT_MARGIN;
    hold(1.0);
    check_output({name, "_fitted_below_zero"}, vref_fitted, 0.0, 0.0);
  endtask

  // Every code in turn from -32 to +31, each step the design step, and the
  // ends where the equation puts them.
  task automatic check_trim_steps(input string name, input real celsius);
    real previous, step, expected;
    int  wrong, first_wrong;
    temp_c      = celsius;
    wrong       = 0;
    first_wrong = 0;
    for (int code = -SEGMENTS_DESIGN / 2; code < SEGMENTS_DESIGN / 2; code++) begin
      trim = code[5:0];
      hold(1.0);
      if (code > -SEGMENTS_DESIGN / 2) begin
        step     = vref - previous;
        expected = expected_coded(celsius, vdd, code) - expected_coded(celsius, vdd, code - 1);
        if (!(expected > 0.0 && distance(step, expected) <= EXACT)) begin
          if (wrong == 0)
            first_wrong = code;
          wrong++;
        end
      end else
        check_vref({name, "_lowest"}, expected_coded(celsius, vdd, code), EXACT);
      previous = vref;
    end
    check_vref({name, "_highest"}, expected_coded(celsius, vdd, SEGMENTS_DESIGN / 2 - 1), EXACT);
    check({name, "_steps"}, wrong == 0,
          $sformatf("%0d of %0d steps off the design step, the first into code %0d", wrong,
                    SEGMENTS_DESIGN - 1, first_wrong));
    trim = 6'd0;
    hold(1.0);
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  real crossed_ns;
  real vref_at_fit;
  int  updates_before;

  initial begin
    settled_ns = dut.DELAY_NS + dut.SETTLED_TAUS * dut.TAU_NS + 100.0;

    check("design_constants",
          dut.N == N_DESIGN && dut.K == K_DESIGN && dut.R1_UNITS == R1_UNITS_DESIGN
          && dut.RLS_UNITS == RLS_UNITS_DESIGN && dut.RSB_UNITS == RSB_UNITS_DESIGN
          && dut.RSB_FIXED == RSB_FIXED_DESIGN && dut.SEGMENTS == SEGMENTS_DESIGN,
          $sformatf("N %0g, K %0g, R1 %0g units, Rls %0g units, RSb %0g units and %0d segments, %0d trim segments",
                    dut.N, dut.K, dut.R1_UNITS, dut.RLS_UNITS, dut.RSB_UNITS, dut.RSB_FIXED, dut.SEGMENTS));
    check("code_zero_untrimmed",
          distance(rs_r1_design(0, 27.0), UNTRIMMED_RS_R1) <= rs_r1_design(1, 27.0) - rs_r1_design(0, 27.0),
          $sformatf("RS/R1 %0.5f at code 0 and 27 C against %0.5f untrimmed", rs_r1_design(0, 27.0),
                    UNTRIMMED_RS_R1));

    // power-up with en low
    hold(1.0);
    check_vref("power_up_zero", 0.0, 0.0);
    ramp_vdd(dut.VDD_FIT, crossed_ns);
    hold(settled_ns);
    check_vref("en_low_zero", 0.0, 0.0);

    // enable
    en = 1'b1;
    check_start_up("enable", $realtime);
    check_quiet("enable");

    // one update for one input change, and none after it
    updates_before = dut.updates;
    temp_c = 30.0;
    hold(1.0);
    check("temperature_step_one_update", dut.updates == updates_before + 1,
          $sformatf("%0d updates after one temperature step", dut.updates - updates_before));
    check_vref("temperature_step", expected_static(30.0, dut.VDD_FIT), EXACT);
    check_quiet("temperature_step");
    temp_c = 27.0;
    hold(1.0);

    // line
    vref_at_fit = vref;
    vdd = SUPPLY_HIGH;
    hold(1.0);
    check_vref("line_high", vref_at_fit + dut.LINE_SLOPE * (SUPPLY_HIGH - dut.VDD_FIT), LINE_TOLERANCE);
    vdd = SUPPLY_LOW;
    hold(1.0);
    check_vref("line_low", vref_at_fit + dut.LINE_SLOPE * (SUPPLY_LOW - dut.VDD_FIT), LINE_TOLERANCE);
    vdd = dut.VDD_FIT;
    hold(1.0);
    check_vref("line_fit", vref_at_fit, EXACT);

    // temperature
    temp_c = -40.0;
    hold(1.0);
    check_vref("temperature_cold", expected_static(-40.0, dut.VDD_FIT), EXACT);
    temp_c = 85.0;
    hold(1.0);
    check_vref("temperature_hot", expected_static(85.0, dut.VDD_FIT), EXACT);
    temp_c = -40.0;
    hold(1.0);
    check_output("fitted_terms_cold", vref_fitted, expected_fitted(-40.0, dut.VDD_FIT), EXACT);
    temp_c = 85.0;
    hold(1.0);
    check_output("fitted_terms_hot", vref_fitted, expected_fitted(85.0, dut.VDD_FIT), EXACT);
    temp_c = 27.0;
    hold(1.0);

    // trim code, two's complement, 0 untrimmed
    check_vref("trim_zero", expected_coded(27.0, dut.VDD_FIT, 0), EXACT);
    check_trim_steps("trim_27", 27.0);
    check_trim_steps("trim_cold", -40.0);
    check_trim_steps("trim_hot", 85.0);
    temp_c = 27.0;
    hold(1.0);
    check_vref("trim_back_to_zero", expected_coded(27.0, dut.VDD_FIT, 0), EXACT);

    updates_before = dut.updates;
    trim = 6'b011111;
    hold(1.0);
    check("trim_change_one_update", dut.updates == updates_before + 1,
          $sformatf("%0d updates after one change of the code", dut.updates - updates_before));
    check_vref("trim_top", expected_coded(27.0, dut.VDD_FIT, 31), EXACT);
    check_quiet("trim_change");

    // an unknown code reads as the untrimmed part
    trim = 6'bxxxxxx;
    hold(1.0);
    check_vref("trim_x_untrimmed", expected_coded(27.0, dut.VDD_FIT, 0), EXACT);
    trim = 6'b10x011;
    hold(1.0);
    check_vref("trim_one_x_untrimmed", expected_coded(27.0, dut.VDD_FIT, 0), EXACT);
    trim = 6'bz00001;
    hold(1.0);
    check_vref("trim_z_untrimmed", expected_coded(27.0, dut.VDD_FIT, 0), EXACT);
    check_output("trim_x_fitted_untrimmed", vref_fitted, expected_fitted(27.0, dut.VDD_FIT), EXACT);
    trim = 6'd0;
    hold(1.0);

    // supply below the dropout and back
    vdd = expected_dropout(temp_c) - 0.05;
    hold(1.0);
    check_vref("supply_low_zero", 0.0, 0.0);
    vdd = 0.0;
    hold(settled_ns);
    check_vref("supply_off_zero", 0.0, 0.0);
    ramp_vdd(dut.VDD_FIT, crossed_ns);
    check("supply_return_crossed", crossed_ns > 0.0, "vdd never reached the dropout law");
    check_start_up("supply_return", crossed_ns);

    // dropout against temperature
    check_dropout("dropout_cold", -40.0);
    check_dropout("dropout_hot", 85.0);

    // Heating alone takes the supply below the dropout, and cooling restarts
    // the output.
    temp_c = -40.0;
    vdd    = 0.5 * (expected_dropout(-40.0) + expected_dropout(85.0));
    hold(settled_ns);
    check_vref("between_laws_cold", expected_static(-40.0, vdd), EXACT);
    temp_c = 85.0;
    hold(1.0);
    check_vref("heating_zero", 0.0, 0.0);
    check_quiet("dropped_out");
    temp_c = -40.0;
    check_start_up("cooling_restart", $realtime);
    vdd    = dut.VDD_FIT;
    temp_c = 27.0;
    hold(settled_ns);

    // en low and high again
    en = 1'b0;
    hold(1.0);
    check_vref("en_fall_zero", 0.0, 0.0);
    hold(settled_ns);
    check_vref("en_held_low_zero", 0.0, 0.0);
    check_quiet("en_low");
    en = 1'b1;
    check_start_up("enable_again", $realtime);

    // unknown en
    en = 1'bx;
    hold(1.0);
    check_vref("en_x_zero", 0.0, 0.0);
    hold(settled_ns);
    check_vref("en_x_held_zero", 0.0, 0.0);
    en = 1'bz;
    hold(1.0);
    check_vref("en_z_zero", 0.0, 0.0);
    hold(settled_ns);
    check_vref("en_z_held_zero", 0.0, 0.0);
    en = 1'b1;
    check_start_up("enable_after_z", $realtime);

    // monitor totals
    hold(1.0);
    check("no_nonfinite_output", samples > 0 && nonfinite == 0,
          $sformatf("%0d of %0d samples were NaN or infinite", nonfinite, samples));
    check("zero_while_disabled", live_while_off == 0,
          $sformatf("%0d samples nonzero with en not high or vdd under the dropout", live_while_off));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed > 0)
      $fatal(1, "%0d checks of the reference model failed", failed);
    $finish(0);
  end

endmodule
