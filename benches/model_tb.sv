// model_tb: the model bench's sweep of the Gotref model (benches/model.py; Gotref
// specification, §7): gotref_model at one trim code and supply, -40 to 125 C in 5 C steps.
// Plusargs: +code=N (0..31), +vdd=V, and +gotref_params=PATH for the model itself.
// Prints one line a point: "point TEMP_C VREF_V VALID".

module model_tb;

    logic [4:0] trim;
    real        vdd, temp_c, vref;
    logic       valid;
    int         code, t;

    gotref_model dut (.trim(trim), .vdd(vdd), .temp_c(temp_c), .vref(vref), .valid(valid));

    initial begin
        if (!$value$plusargs("code=%d", code)) $fatal(1, "model_tb: +code=N missing");
        if (code < 0 || code > 31) $fatal(1, "model_tb: code %0d outside 0..31", code);
        if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "model_tb: +vdd=V missing");
        trim = code[4:0];
        for (t = -40; t <= 125; t += 5) begin
            temp_c = t;
            #1;
            $display("point %0d %.12e %0d", t, vref, valid);
        end
        $finish;
    end

endmodule
