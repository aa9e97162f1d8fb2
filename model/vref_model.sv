// =============================================================================
// vref_model.sv -- real-number model of the Aitlow reference
// =============================================================================
`timescale 1ns/1ps

module vref_model #(
  // design constants, never fitted
  // K is the output leg over the M2 leg in mirror units, and R1_RLS is R1
  // over one level-shift resistor in squares. RS is RSb plus 32 + code trim
  // segments. A segment is 3.2 um of the RS unit's 30 um with the same two
  // contacts (rppd 260 Ohm/sq, 35 Ohm um a contact, 1.206 um wide).
  parameter real N           = 8.0,
  parameter real K           = 2.0 / 3.0,
  parameter real R1_RLS      = 250.0 / 600.0,
  parameter real R1_UNITS    = 10.0,
  parameter real RSB_UNITS   = 24.0,
  parameter int  RSB_FIXED   = 3,
  parameter int  SEGMENTS    = 64,
  parameter real SEGMENT_UNIT = (260.0 * 3.2 / 1.206 + 2.0 * 35.0 / 1.206)
                              / (260.0 * 30.0 / 1.206 + 2.0 * 35.0 / 1.206),

  // temperature of the fit
  parameter real T0_C        = 27.0,

  // device terms, fitted per corner; defaults from the typical corner's fit
  // (benches/model.py on commit 409154b, every block extracted); VDD_MIN
  // holds at T0_C, and its slopes are in V/C and V/C^2
  parameter real VR1_G0      = 1.1557,
  parameter real VR1_G1      = -0.00056,
  parameter real VR1_G2      = 0.10846,
  parameter real VLS_G0      = 1.3027,
  parameter real VLS_G1      = -0.05218,
  parameter real VLS_G2      = 0.10267,
  parameter real VSG_VX      = 0.37141,
  parameter real VSG_VSG0    = 0.36765,
  parameter real VSG_ETA     = 6.4864,
  parameter real LINE_SLOPE  = 0.000887,
  parameter real VDD_FIT     = 1.2,
  parameter real VDD_MIN     = 0.66908,
  parameter real VDD_MIN_TC1 = 4.971e-4,
  parameter real VDD_MIN_TC2 = -4.267e-7,
  parameter real DELAY_NS    = 5346.0,
  parameter real TAU_NS      = 2390.0
) (
  input  real  vdd,
  input  real  temp_c,
  input  logic       en,
  input  logic [5:0] trim,
  output real        vref
);

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------
  localparam real BOLTZMANN    = 1.380649e-23;     // J/K
  localparam real CHARGE       = 1.602176634e-19;  // C
  localparam real ZERO_CELSIUS = 273.15;           // K
  localparam real T0           = T0_C + ZERO_CELSIUS;
  localparam real STEP_NS      = 10.0;
  localparam real SETTLED_TAUS = 10.0;

  // ---------------------------------------------------------------------------
  // Static output
  // ---------------------------------------------------------------------------
  function automatic real thermal_voltage(input real kelvin);
    return BOLTZMANN * kelvin / CHARGE;
  endfunction

  // drop across R1
  function automatic real r1_drop(input real kelvin);
    real x;
    x = (kelvin - T0) / T0;
    return thermal_voltage(kelvin) * $ln(N) * (VR1_G0 + VR1_G1 * x + VR1_G2 * x * x);
  endfunction

  // level shift, na - g, carried by Rls
  function automatic real level_shift(input real kelvin);
    real x;
    x = (kelvin - T0) / T0;
    return thermal_voltage(kelvin) * $ln(N) * (VLS_G0 + VLS_G1 * x + VLS_G2 * x * x);
  endfunction

  // DTMOS source-gate voltage
  function automatic real source_gate(input real kelvin);
    real ratio;
    ratio = kelvin / T0;
    return VSG_VX * (1.0 - ratio) + VSG_VSG0 * ratio
           - VSG_ETA * thermal_voltage(kelvin) * $ln(ratio);
  endfunction

  // RS over R1 at the code's tap; an unknown code counts as 0, the untrimmed part
  function automatic real rs_r1(input logic [5:0] code);
    int taps;
    taps = SEGMENTS / 2 + ($isunknown(code) ? 0 : int'($signed(code)));
    return (RSB_UNITS + (RSB_FIXED + taps) * SEGMENT_UNIT) / R1_UNITS;
  endfunction

  function automatic real static_value(input real celsius, input real supply);
    real kelvin;
    kelvin = celsius + ZERO_CELSIUS;
    return source_gate(kelvin) + K * rs_r1(trim) * (r1_drop(kelvin) + R1_RLS * level_shift(kelvin))
           + LINE_SLOPE * (supply - VDD_FIT);
  endfunction

  // lowest supply that holds the output within 1 %
  function automatic real dropout(input real celsius);
    real offset;
    offset = celsius - T0_C;
    return VDD_MIN + offset * (VDD_MIN_TC1 + offset * VDD_MIN_TC2);
  endfunction

  // ---------------------------------------------------------------------------
  // Enable, supply and start-up
  // ---------------------------------------------------------------------------
  logic running  = 1'b0;
  logic settling = 1'b0;
  real  start_ns = 0.0;
  real  pause_ns = STEP_NS;
  int   updates  = 0;   // read by the testbench

  // An en of x or z counts as low, so that vref reads 0 V instead of NaN or
  // a stale value.
  task automatic update();
    logic enabled;
    real  elapsed;
    updates++;
    enabled = en === 1'b1 && vdd >= dropout(temp_c);
    if (enabled && !running)
      start_ns = $realtime;
    running = enabled;

    elapsed  = $realtime - start_ns - DELAY_NS;
    pause_ns = elapsed < -STEP_NS ? -elapsed : STEP_NS;
    settling = enabled && elapsed < SETTLED_TAUS * TAU_NS;
    if (!enabled || elapsed < 0.0)
      vref = 0.0;
    else if (!settling)
      vref = static_value(temp_c, vdd);
    else
      vref = static_value(temp_c, vdd) * (1.0 - $exp(-elapsed / TAU_NS));
  endtask

  // Input changes reach vref at once. Timed steps run only while the output
  // settles. The delay is waited out in one pause, and the rise is drawn in
  // STEP_NS steps until SETTLED_TAUS time constants have passed (a residue of
  // 45 ppm), when vref snaps onto its target and the steps stop. A pause is
  // never shorter than a step, because a remainder under the time precision
  // would wake the loop again at the same instant.
  always @(vdd, temp_c, en, trim) update();

  always begin
    wait (settling);
    #(pause_ns) update();
  end

endmodule
