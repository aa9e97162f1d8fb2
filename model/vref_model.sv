// =============================================================================
// vref_model.sv -- real-number model of the Aitlow reference
// =============================================================================
`timescale 1ns/1ps

module vref_model #(
  // design constants, never fitted
  // K is the output leg over the M2 leg in mirror units. R1 is 10 units and
  // each level-shift resistor 12 level units. RS is RSb plus 32 + code trim
  // segments.
  parameter real N              = 8.0,
  parameter real K              = 2.0 / 3.0,
  parameter real R1_UNITS       = 10.0,
  parameter real RLS_UNITS      = 12.0,
  parameter real RSB_UNITS      = 23.0,
  parameter int  RSB_FIXED      = 0,
  parameter int  SEGMENTS       = 64,

  // Resistors in Ohm, from the drawn sizes and the kit's rppd model: the
  // body 260 Ohm/sq over the drawn width plus 12 nm, +170 ppm/C and
  // +0.4 ppm/C^2, and two contacts of 35 Ohm um over the drawn width at
  // -950 ppm/C, both from 27 C. The unit of RS and R1 is 1.2 x 30 um, the
  // level unit 0.5 x 25 um and the segment 1.2 x 4.5 um. The contacts take
  // 6 % of a segment against 1 % of a unit, so a segment's share of RS falls
  // by 0.7 % from -40 to 85 C, about 1.5 uV/C of vref at code 0. Counted in
  // squares alone, R1 over Rls would read 1.2 % low.
  parameter real UNIT_BODY      = 260.0 * 30.0 / 1.212,
  parameter real UNIT_CONTACTS  = 2.0 * 35.0 / 1.2,
  parameter real LEVEL_BODY     = 260.0 * 25.0 / 0.512,
  parameter real LEVEL_CONTACTS = 2.0 * 35.0 / 0.5,
  parameter real SEGMENT_BODY   = 260.0 * 4.5 / 1.212,
  parameter real BODY_TC1       = 170.0e-6,               // 1/C
  parameter real BODY_TC2       = 0.4e-6,                 // 1/C^2
  parameter real CONTACT_TC1    = -950.0e-6,              // 1/C
  parameter real RPPD_TNOM_C    = 27.0,

  // temperature of the fit
  parameter real T0_C           = 27.0,

  // device terms, fitted per corner; the defaults are the typical corner's,
  // as benches/model.py printed them in the run of
  // "signoff sim signoff/vref.toml model --corner typical" on commit 96bca0a,
  // with the core, the OTA and the start-up block extracted, whose fitted rows
  // repeat the CI run of commit afc561d; VDD_MIN holds at T0_C, and its slopes
  // are in V/C and V/C^2
  parameter real VR1_G0         = 1.15570,
  parameter real VR1_G1         = -2.57461e-4,
  parameter real VR1_G2         = 0.109787,
  parameter real VLS_G0         = 1.29901,
  parameter real VLS_G1         = -0.0685130,
  parameter real VLS_G2         = 0.0721376,
  parameter real VSG_VX         = 0.371353,
  parameter real VSG_VSG0       = 0.367651,
  parameter real VSG_ETA        = 6.48855,
  parameter real LINE_SLOPE     = 9.54221e-4,
  parameter real VDD_FIT        = 1.2,
  parameter real VDD_MIN        = 0.698872,
  parameter real VDD_MIN_TC1    = 5.97604e-4,
  parameter real VDD_MIN_TC2    = -5.50815e-7,
  parameter real DELAY_NS       = 5503.47,
  parameter real TAU_NS         = 2909.75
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

  // level shift of the M2 leg, nb - g, across Rls2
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

  // one rppd of the given body at a temperature
  function automatic real rppd(input real body, input real contacts, input real celsius);
    real offset;
    offset = celsius - RPPD_TNOM_C;
    return body * (1.0 + offset * (BODY_TC1 + offset * BODY_TC2)) + contacts * (1.0 + CONTACT_TC1 * offset);
  endfunction

  function automatic real r1_rls(input real celsius);
    return R1_UNITS * rppd(UNIT_BODY, UNIT_CONTACTS, celsius)
           / (RLS_UNITS * rppd(LEVEL_BODY, LEVEL_CONTACTS, celsius));
  endfunction

  // RS over R1 at the code's tap; an unknown code counts as 0, the untrimmed part
  function automatic real rs_r1(input logic [5:0] code, input real celsius);
    int  taps;
    real segment_unit;
    taps         = SEGMENTS / 2 + ($isunknown(code) ? 0 : int'($signed(code)));
    segment_unit = rppd(SEGMENT_BODY, UNIT_CONTACTS, celsius) / rppd(UNIT_BODY, UNIT_CONTACTS, celsius);
    return (RSB_UNITS + (RSB_FIXED + taps) * segment_unit) / R1_UNITS;
  endfunction

  function automatic real static_value(input real celsius, input real supply);
    real kelvin;
    kelvin = celsius + ZERO_CELSIUS;
    return source_gate(kelvin) + K * rs_r1(trim, celsius) * (r1_drop(kelvin) + r1_rls(celsius) * level_shift(kelvin))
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
