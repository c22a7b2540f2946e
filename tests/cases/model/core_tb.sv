// A bench for tests/test_model.py: gotref_model_core with its own tap bus, at 25 C, one
// case a nanosecond; prints "case N VREF VALID".
module core_tb;

    logic [31:0] tap;
    real         vdd, temp_c, vref;
    logic        valid;

    gotref_model_core dut (.tap(tap), .vdd(vdd), .temp_c(temp_c), .vref(vref), .valid(valid));

    task automatic show(input int n, input logic [31:0] t, input real v);
        tap = t;
        vdd = v;
        #1 $display("case %0d %.12e %b", n, vref, valid);
    endtask

    initial begin
        temp_c = 25.0;
        show(0, 32'd1 << 14, 1.0);                      // one tap, supply up
        show(1, 32'd0, 1.0);                            // no tap
        show(2, (32'd1 << 14) | (32'd1 << 15), 1.0);    // two taps
        show(3, 32'bx, 1.0);                            // unknown taps
        show(4, 32'd1 << 14, 0.79);                     // supply below vdd_min (0.8)
        show(5, 32'd1 << 14, 0.8);                      // supply at vdd_min
        show(6, 32'd1, 1.0);                            // the lowest tap
        show(7, 32'd1 << 31, 1.0);                      // the highest tap
        $finish;
    end

endmodule
