// =============================================================================
// sweep_vref_model.sv -- model output against temperature and supply
// =============================================================================
`timescale 1ns/1ps

// fitted terms, given on the command line in a file ahead of this one
`ifndef VREF_FIT
`define VREF_FIT
`endif

module sweep_vref_model;

  // supply sweeps for the minimum supply, at the temperatures where
  // benches/model.py compares it with the transistors
  localparam real SUPPLY_TOP    = 0.9;
  localparam real SUPPLY_STEP   = 1.0e-4;
  localparam int  SUPPLY_STEPS  = 4000;
  localparam real DROPOUT_COLD  = -40.0;
  localparam real DROPOUT_HOT   = 85.0;

  real        vdd    = 0.0;
  real        temp_c = -40.0;
  logic       en     = 1'b0;
  logic [5:0] trim   = 6'd0;
  real        vref;

  vref_model #(`VREF_FIT) dut (.vdd(vdd), .temp_c(temp_c), .en(en), .trim(trim), .vref(vref));

  // -40 to 85 C at one trim code
  task automatic temperature_sweep(input int code);
    trim = code[5:0];
    for (int step = 0; step <= 25; step++) begin
      temp_c = -40.0 + 5.0 * step;
      #20;
      $display("code=%0d temp=%0.1f vref=%0.9f", code, temp_c, vref);
    end
  endtask

  // down from SUPPLY_TOP after a settled start, one step a nanosecond
  task automatic supply_sweep(input real celsius);
    temp_c = celsius;
    vdd    = SUPPLY_TOP;
    #(dut.DELAY_NS + dut.SETTLED_TAUS * dut.TAU_NS + 1000.0);
    for (int step = 0; step <= SUPPLY_STEPS; step++) begin
      vdd = SUPPLY_TOP - SUPPLY_STEP * step;
      #1;
      $display("supply temp=%0.1f vdd=%0.7f vref=%0.9f", temp_c, vdd, vref);
    end
  endtask

  initial begin
    vdd = dut.VDD_FIT;
    en  = 1'b1;
    #(dut.DELAY_NS + dut.SETTLED_TAUS * dut.TAU_NS + 1000.0);

    // the codes of the transistor sweeps in benches/model.py
    temperature_sweep(-32);
    temperature_sweep(0);
    temperature_sweep(31);
    trim = 6'd0;

    supply_sweep(DROPOUT_COLD);
    supply_sweep(DROPOUT_HOT);
    $display("sweep done");
    $finish(0);
  end

endmodule
