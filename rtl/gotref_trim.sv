// gotref_trim: the trim decoder of Gotref (Gotref specification, §3).
//
// A one-hot 5-to-32 decoder from the trim pins to the 32 tap switches of the
// output resistor. Code k selects tap k; the taps sit at about 344 + 4*k mV
// at nominal current, so code 0 is the lowest tap (about 344 mV), code 14 is
// 400 mV nominal and code 31 the highest (about 468 mV).
//
// The tap switches are NMOS with vdd on the selected gate: a PMOS switch with
// only the tap voltage (0.35-0.47 V) across its gate does not turn on at the
// slow corner (ss, 0.9 V, -40 C). So the outputs are active high: tap[k] is 1
// exactly when trim == k; the other 31 outputs are 0.
//
// Purely combinational, with no clock and no registers: the block is always
// on, and on the kit's cell transistors its leakage grows about 30x from 27 to
// 125 C at typical (some 0.3 uA at fast, 1.32 V, 125 C), so it stays a plain
// decode of drive-strength-1 cells.

module gotref_trim (
    input  logic [4:0]  trim,   // trim code: 0 = lowest tap, 14 = 400 mV nominal
    output logic [31:0] tap     // tap[k] high turns on the switch of tap k
);

    assign tap = 32'd1 << trim;

endmodule
