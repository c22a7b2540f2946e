// Known-bad case of the trim decoder for the reset test (tests/test_logic.py): it
// must count 33 unknown outputs. Not the design: a stand-in with two slips a netlist
// can carry.
// - tap[31] has no driver: z at every one of the 32 power-ups (32);
// - tap[30] comes from a kit AND cell whose B input is left open: x when its A input
//   is 1, at code 30 only (1); at the other codes A = 0 holds it at 0.
// The other taps are the plain one-hot decode.

module gotref_trim (
    input  wire [4:0]  trim,
    output wire [31:0] tap
);

    wire open_b;   // driven by nothing

    assign tap[29:0] = 30'd1 << trim;

    sg13g2_and2_1 and_tap30 (
        .A (trim == 5'd30),
        .B (open_b),
        .X (tap[30])
    );

endmodule
