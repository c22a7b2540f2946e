// Known-bad case of the trim decoder for the function bench (tests/test_logic.py):
// trim bits 0 and 1 swapped, a slip of wiring. Not the design. Codes 1 and 2 (and
// every code whose bits 0 and 1 differ) select the wrong tap, and the Vref steps of
// codes 4k+1, 4k+2 and 4k+3 are +8, -4 and +8 mV: 24 of the 32 codes must fail.

module gotref_trim (
    input  logic [4:0]  trim,
    output logic [31:0] tap
);

    assign tap = 32'd1 << {trim[4:2], trim[0], trim[1]};

endmodule
