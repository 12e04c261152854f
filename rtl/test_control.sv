// Mode decoder of the front end. TEST and EN come from the SoC's logic and
// select one of four modes: off, normal, reading A (tone into the LNA, LNA
// output into the detector) and reading B (tone through the reference divider
// into the detector). Every output is a plain function of the two pins, so the
// block has no clock or state, and each enable comes with its complement for
// the transmission switches.
module test_control (
    input  logic test,
    input  logic en,
    output logic core_en,
    output logic core_en_b,
    output logic det_en,
    output logic det_en_b,
    output logic sel_a,
    output logic sel_a_b,
    output logic sel_b,
    output logic sel_b_b
);

  assign core_en   = en;
  assign core_en_b = ~en;

  assign det_en    = test;
  assign det_en_b  = ~test;

  assign sel_a     = test & en;
  assign sel_a_b   = ~(test & en);

  assign sel_b     = test & ~en;
  assign sel_b_b   = ~(test & ~en);

endmodule
