// =============================================================================
// trim_decoder.sv -- trim code to one-hot tap selects
// =============================================================================
// The string's tap is 32 + code, so the coarse group is the code's top three
// bits with the sign inverted. The mux switches are PMOS, so every select is
// active low.
module trim_decoder (
  input  logic [5:0] trim,
  output logic [7:0] coarse_n,
  output logic [7:0] fine_n
);

  logic [2:0] group;
  logic [2:0] tap;

  assign group = {~trim[5], trim[4:3]};
  assign tap   = trim[2:0];

  always_comb begin
    coarse_n = 8'hff;
    fine_n   = 8'hff;
    coarse_n[group] = 1'b0;
    fine_n[tap]     = 1'b0;
  end

endmodule
