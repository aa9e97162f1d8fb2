// =============================================================================
// sweep_vref_model.sv -- model output from -40 to 85 C
// =============================================================================
`timescale 1ns/1ps

// fitted terms, given on the command line in a file ahead of this one
`ifndef VREF_FIT
`define VREF_FIT
`endif

module sweep_vref_model;

  real  vdd    = 0.0;
  real  temp_c = -40.0;
  logic en     = 1'b0;
  real  vref;

  vref_model #(`VREF_FIT) dut (.vdd(vdd), .temp_c(temp_c), .en(en), .vref(vref));

  initial begin
    vdd = dut.VDD_FIT;
    en  = 1'b1;
    #(dut.DELAY_NS + dut.SETTLED_TAUS * dut.TAU_NS + 1000.0);

    for (int step = 0; step <= 25; step++) begin
      temp_c = -40.0 + 5.0 * step;
      #20;
      $display("temp=%0.1f vref=%0.9f", temp_c, vref);
    end
    $display("sweep done");
    $finish(0);
  end

endmodule
