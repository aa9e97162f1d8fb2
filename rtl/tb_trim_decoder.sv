// =============================================================================
// tb_trim_decoder.sv -- self-checking testbench of the trim decoder
// =============================================================================
`timescale 1ns/1ps

module tb_trim_decoder;

  // ---------------------------------------------------------------------------
  // Conditions
  // ---------------------------------------------------------------------------
  localparam real SUPPLY       = 1.2;    // V
  localparam real POLL_NS      = 1000.0;
  localparam int  SETTLE_POLLS = 1000;   // 1 ms, some 30 start-up times

  // ---------------------------------------------------------------------------
  // Decoder and model under test
  // ---------------------------------------------------------------------------
  logic [5:0] trim   = 6'd0;
  logic [7:0] coarse_n;
  logic [7:0] fine_n;
  real        vdd    = SUPPLY;
  real        temp_c = 27.0;
  logic       en     = 1'b0;
  real        vref;

  trim_decoder decoder (.trim(trim), .coarse_n(coarse_n), .fine_n(fine_n));

  vref_model model (.vdd(vdd), .temp_c(temp_c), .en(en), .trim(trim), .vref(vref));

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  int passed = 0;
  int failed = 0;

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  // one select low, the others high
  function automatic logic [7:0] low_at(input int index);
    return ~(8'd1 << index);
  endfunction

  // ---------------------------------------------------------------------------
  // Selects of every code
  // ---------------------------------------------------------------------------
  // The tap is 32 + code, so the coarse select is the tap's upper three bits
  // and the fine select its lower three. Icarus 13 answers $isunknown of a
  // concatenation wrongly after its first call, so each bus is tested alone.
  task automatic check_selects(input int code);
    int tap;
    tap  = code + 32;
    trim = code[5:0];
    #1;
    check($sformatf("defined code %0d", code), !$isunknown(coarse_n) && !$isunknown(fine_n),
          $sformatf("coarse_n %b, fine_n %b", coarse_n, fine_n));
    check($sformatf("coarse code %0d", code), coarse_n === low_at(tap / 8),
          $sformatf("coarse_n %b, expected %b", coarse_n, low_at(tap / 8)));
    check($sformatf("fine code %0d", code), fine_n === low_at(tap % 8),
          $sformatf("fine_n %b, expected %b", fine_n, low_at(tap % 8)));
  endtask

  // ---------------------------------------------------------------------------
  // Model output against the code
  // ---------------------------------------------------------------------------
  // The model's output is compared once it stops moving, so the testbench
  // does not depend on the model's start-up constants.
  task automatic settle();
    real last;
    last = -1.0;
    for (int poll = 0; poll < SETTLE_POLLS && !(vref > 0.0 && vref == last); poll++) begin
      last = vref;
      #(POLL_NS);
    end
    check("model settled", vref > 0.0 && vref == last,
          $sformatf("vref %0.6f V after %0d polls", vref, SETTLE_POLLS));
  endtask

  task automatic check_rise(input real celsius);
    real previous;
    temp_c = celsius;
    trim   = 6'b100000;
    #1;
    previous = vref;
    for (int code = -31; code <= 31; code++) begin
      trim = code[5:0];
      #1;
      check($sformatf("rise code %0d at %0.0f C", code, celsius), vref > previous,
            $sformatf("vref %0.6f V after %0.6f V", vref, previous));
      previous = vref;
    end
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  initial begin
    for (int code = -32; code <= 31; code++)
      check_selects(code);

    trim = 6'd0;
    en   = 1'b1;
    settle();
    check_rise(-40.0);
    check_rise(27.0);
    check_rise(85.0);

    // end on the summary line, with a non-zero exit status after a failure
    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed > 0);
  end

endmodule
