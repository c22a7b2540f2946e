// gotref_model: real-number model of Gotref, Vref against temperature, supply and trim
// code (Gotref specification, §5, §7, §11), for the chip's simulations.
//
// gotref_model_core takes the one-hot taps from the trim decoder; gotref_model is the trim
// decoder gotref_trim (tap = 1 << trim) feeding gotref_model_core.
//
// Equations (Gotref architecture, §1), as the code below writes them; T in kelvin,
// dT = T - 27 C, V_T = k*T/q:
//   R(T)     = R_27*(1 + tc1*dT + tc2*dT^2)         each rppd resistor (R_s, RB, R1, R2) with its
//                                                   own TC (they differ by up to 0.14 % over
//                                                   the range); RDA||RDB with R2's
//   L(T)     = (T/T_L)^3*exp(E_G/(k/q)*(1/T_L - 1/T)), T_L = 125 C
//                                                   junction (diffusion) leakage, 1 at 125 C
//   factor   f(T) = f_0 + f_1*dT + f_2*dT^2 + f_lk*L(T)     for m_P, n_K, w_P, w_C
//   small    s(T) = s_0 + s_1*dT + s_lk*L(T)                 for lam_p, lam_c, i_lk, k_line
//   I_P      = m_P*V_T*ln(8)/R1                     the PTAT pair; m_P its slope factor
//   V_GS     = vgs_0 + vgs_1*dT + vgs_c*(T*ln(T/T0) - dT) + vgs_lk*L(T), T0 = 300.15 K
//                                                   MN_C at I_P
//   r        = n_K*V_T*ln(8*I_P/I_C)                the curvature pair: MN_K (1) at I_P,
//                                                   MN_C2 (12) at 1.5*I_C
//   V(rt)    = k_rt*r + I_P*(RDA||RDB)              MN_C's source; k_rt = RDB/(RDA+RDB) = 3/4
//   I_C      = (V_GS + V(rt))/R2                    with r: fixed-point iteration
//   i_fix    = w_P*I_P + w_C*I_C                    the copies isp (drawn as 1.17 units of
//                                                   I_P) and isc (1.12 units of I_C), outputs at
//                                                   v_fix; w_P, w_C as simulated
//   g_out    = w_P*I_P*lam_p + w_C*I_C*lam_c        their output conductance
//   V_top    = R_s*(i_fix - g_out*v_fix)/(1 - R_s*g_out)    the string's top
//   i_sum    = i_fix + g_out*(V_top - v_fix)
//   V_tap(k) = (i_sum + i_lk)*(RB + k*RS),  RS = (R_s - RB)/31
//                                                   i_lk: what leaks into the selected tap
//                                                   (most likely through its switch's gate),
//                                                   taken at tap 16
//   vref     = V_tap(k)*(1 + k_line*(vdd - vdd_par))
//
// valid is 1 when vdd is at or above vdd_min, where the core still runs and its copies stay
// within 1 % of their value at vdd_par, and exactly one tap is on; otherwise vref is 0.0, no
// voltage the chip may use. A tap bus with an x or z bit has no tap on.
//
// Each corner's parameters come from block simulations at that corner (the core with its
// copies into fixed voltages, the string alone; five temperatures), never from the whole
// circuit's curve, in a file named by +gotref_params=PATH, one "name value" a line ('#'
// starts a comment); an unknown, repeated, missing or non-finite one is $fatal. Without it
// the typical corner's values below stand. Outside -40 to 125 C and 0.9 to 1.32 V the
// equations extrapolate.

module gotref_model_core (
    input  logic [31:0] tap,     // one-hot tap selection from the trim decoder (tap[k] high: tap k)
    input  real         vdd,     // supply, V
    input  real         temp_c,  // temperature, degrees C
    output real         vref,    // V
    output logic        valid    // 1 when the supply is above where the core runs and exactly one tap is on
);

    localparam real K_OVER_Q = 1.380649e-23 / 1.602176634e-19;  // V/K, Boltzmann over charge
    localparam real T_ZERO   = 273.15;                          // K at 0 C
    localparam real T_REF_C  = 27.0;                            // C, where dT = 0
    localparam real T_0      = T_REF_C + T_ZERO;                // K
    localparam real T_LEAK   = 125.0 + T_ZERO;                  // K, where L(T) = 1
    localparam real E_G      = 1.12;                            // eV, silicon's band gap
    localparam int  N_STEPS  = 31;                              // RS steps in the string
    localparam int  N_ITER   = 20;                              // the I_C, r loop contracts ~6 % a step
    localparam int  N_PARAMS = 49;

    // parameters: the model bench's file at tt, written here by model/defaults.py
    // (make model-defaults); not edited by hand
    real vdd_par = 1.0;                 // supply of the block simulations, V
    real vdd_min = 0.69;                // lowest supply at which the core runs, V
    real rs_27   = 1095020.88947;       // the string, top to vss, at 27 C, Ohm
    real rs_tc1  = 0.000153093016892;   // its first-order TC, 1/C
    real rs_tc2  = 3.93532398496e-07;   // its second-order TC, 1/C^2
    real rb_27   = 804884.476792;       // the string's foot RB (tap 0 to vss), at 27 C, Ohm
    real rb_tc1  = 0.000153065756512;   // its first-order TC, 1/C
    real rb_tc2  = 3.93350688095e-07;   // its second-order TC, 1/C^2
    real r1_27   = 400551.44536;        // R1 alone, at 27 C, Ohm
    real r1_tc1  = 0.000169609881272;   // its first-order TC, 1/C
    real r1_tc2  = 3.99899958465e-07;   // its second-order TC, 1/C^2
    real r2_27   = 919099.250046;       // R2 in the core (V(x)/I_C), at 27 C, Ohm
    real r2_tc1  = 0.00016384516444;    // its first-order TC, 1/C
    real r2_tc2  = 3.97979180514e-07;   // its second-order TC, 1/C^2
    real rpar_27 = 76588.7165931;       // RDA || RDB in the core, at 27 C (with R2's TC), Ohm
    real k_rt    = 0.749899539863;      // RDB/(RDA + RDB) in the core
    real mp_0    = 1.16029431762;       // m_P, the PTAT pair's slope factor: at 27 C
    real mp_1    = -0.000123531218048;  // m_P: dT term, 1/C
    real mp_2    = 2.75321779118e-07;   // m_P: dT^2 term, 1/C^2
    real mp_lk   = 0.00447302035153;    // m_P: leak term
    real nk_0    = 1.29228030765;       // n_K, the curvature pair's slope factor: at 27 C
    real nk_1    = -0.00121010682937;   // n_K: dT term, 1/C
    real nk_2    = 4.63714607484e-06;   // n_K: dT^2 term, 1/C^2
    real nk_lk   = -0.00813488028335;   // n_K: leak term
    real wp_0    = 1.16445710508;       // w_P, isp over I_P at v_fix: at 27 C
    real wp_1    = 1.1564178059e-05;    // w_P: dT term, 1/C
    real wp_2    = -2.01488698822e-08;  // w_P: dT^2 term, 1/C^2
    real wp_lk   = 0.000847411222713;   // w_P: leak term
    real wc_0    = 1.1090525645;        // w_C, isc over I_C at v_fix: at 27 C
    real wc_1    = 1.08507268407e-05;   // w_C: dT term, 1/C
    real wc_2    = -5.00818351257e-08;  // w_C: dT^2 term, 1/C^2
    real wc_lk   = -0.00299651770706;   // w_C: leak term
    real vgs_0   = 0.150422488954;      // V_GS(MN_C) at 27 C, less its leak term, V
    real vgs_1   = -0.000769549834029;  // V_GS: slope at 27 C, V/K
    real vgs_c   = -0.000274463872349;  // V_GS: T ln(T/T0) term, V/K
    real vgs_lk  = 2.37923554789e-05;   // V_GS: leak term, V
    real v_fix   = 0.47;                // the copies' outputs in the block simulation, V
    real lamp_0  = -0.00565725265737;   // lam_p, isp's output conductance over its current: at 27 C, 1/V
    real lamp_1  = 2.19042501962e-05;   // lam_p: dT term, 1/(V C)
    real lamp_lk = -0.00850769580349;   // lam_p: leak term, 1/V
    real lamc_0  = -0.00609444877215;   // lam_c, isc's output conductance over its current: at 27 C, 1/V
    real lamc_1  = 3.15062757364e-05;   // lam_c: dT term, 1/(V C)
    real lamc_lk = -0.0105448714073;    // lam_c: leak term, 1/V
    real ilk_0   = 1.23041670689e-11;   // i_lk, what leaks into the selected tap: at 27 C, A
    real ilk_1   = 7.8387981756e-14;    // i_lk: dT term, A/C
    real ilk_lk  = -5.18063064689e-12;  // i_lk: leak term, A
    real line_0  = 0.00162361070294;    // k_line, the summed copies' supply slope over their value: at 27 C, 1/V
    real line_1  = -4.13910578891e-06;  // k_line: dT term, 1/(V C)
    real line_lk = -0.00315250450226;   // k_line: leak term, 1/V
    // end of the written parameters

    int loaded = 0;                   // bumped once the parameters are in place

    // the parameter file
    initial begin : read_params
        string path, line, name, extra;
        int    fd, n, idx, lineno, i;
        real   value;
        bit    seen[N_PARAMS];
        if ($value$plusargs("gotref_params=%s", path)) begin
            fd = $fopen(path, "r");
            if (fd == 0) $fatal(1, "gotref_model: can't open the parameter file %s", path);
            for (i = 0; i < N_PARAMS; i++) seen[i] = 0;
            lineno = 0;
            while ($fgets(line, fd) > 0) begin
                lineno++;
                name = "";
                extra = "";
                n = $sscanf(line, "%s %f %s", name, value, extra);
                if (n <= 0 || name.len() == 0 || name.substr(0, 0) == "#") continue;
                if (n != 2)
                    $fatal(1, "gotref_model: %s:%0d: expected a name and one number: %s",
                           path, lineno, line);
                if (value != value || value - value != 0.0)
                    $fatal(1, "gotref_model: %s:%0d: %s is not finite", path, lineno, name);
                idx = set_param(name, value);
                if (idx < 0)
                    $fatal(1, "gotref_model: %s:%0d: unknown parameter %s", path, lineno, name);
                if (seen[idx])
                    $fatal(1, "gotref_model: %s:%0d: %s given twice", path, lineno, name);
                seen[idx] = 1;
            end
            $fclose(fd);
            for (i = 0; i < N_PARAMS; i++)
                if (!seen[i])
                    $fatal(1, "gotref_model: %s: parameter %s missing", path, param_name(i));
        end
        loaded <= loaded + 1;       // after time 0's blocking events: the equations then run
    end

    // the equations
    always @(tap, vdd, temp_c, loaded) begin : equations
        real t_k, dt, v_t, leak, rho_2;
        real r1, r2, rpar, r_s, r_b, r_step;
        real m_p, i_p, v_gs, n_k, r, v_rt, i_c;
        real w_p, w_c, lam_p, lam_c, i_fix, g_out, v_top, i_sum, i_lk, k_line, v_tap;
        int  k, j;

        t_k    = temp_c + T_ZERO;                                       // K
        dt     = temp_c - T_REF_C;                                      // K
        v_t    = K_OVER_Q * t_k;                                        // V, thermal voltage
        leak   = $pow(t_k / T_LEAK, 3.0) * $exp(E_G / K_OVER_Q * (1.0 / T_LEAK - 1.0 / t_k));  // L(T)

        r1     = r1_27 * (1.0 + r1_tc1 * dt + r1_tc2 * dt * dt);        // Ohm, R1
        rho_2  = 1.0 + r2_tc1 * dt + r2_tc2 * dt * dt;                  // R2 over its 27 C value
        r2     = r2_27 * rho_2;                                         // Ohm, R2
        rpar   = rpar_27 * rho_2;                                       // Ohm, RDA || RDB
        r_s    = rs_27 * (1.0 + rs_tc1 * dt + rs_tc2 * dt * dt);        // Ohm, the string
        r_b    = rb_27 * (1.0 + rb_tc1 * dt + rb_tc2 * dt * dt);        // Ohm, its foot RB
        r_step = (r_s - r_b) / N_STEPS;                                 // Ohm, one tap step RS

        // PTAT current
        m_p    = mp_0 + mp_1 * dt + mp_2 * dt * dt + mp_lk * leak;      // slope factor
        i_p    = m_p * v_t * $ln(8.0) / r1;                             // A, I_P

        // CTAT current with the curvature pair
        v_gs   = vgs_0 + vgs_1 * dt + vgs_c * (t_k * $ln(t_k / T_0) - dt) + vgs_lk * leak;  // V
        n_k    = nk_0 + nk_1 * dt + nk_2 * dt * dt + nk_lk * leak;      // slope factor
        i_c    = (v_gs + i_p * rpar) / r2;                              // A, first guess (r = 0)
        for (j = 0; j < N_ITER; j++) begin
            r    = n_k * v_t * $ln(8.0 * i_p / i_c);                    // V, curvature pair
            v_rt = k_rt * r + i_p * rpar;                               // V, MN_C's source
            i_c  = (v_gs + v_rt) / r2;                                  // A, I_C
        end

        // the copies into the string
        w_p    = wp_0 + wp_1 * dt + wp_2 * dt * dt + wp_lk * leak;      // isp over I_P
        w_c    = wc_0 + wc_1 * dt + wc_2 * dt * dt + wc_lk * leak;      // isc over I_C
        lam_p  = lamp_0 + lamp_1 * dt + lamp_lk * leak;                 // 1/V
        lam_c  = lamc_0 + lamc_1 * dt + lamc_lk * leak;                 // 1/V
        i_fix  = w_p * i_p + w_c * i_c;                                 // A, at v_fix
        g_out  = w_p * i_p * lam_p + w_c * i_c * lam_c;                 // S
        v_top  = r_s * (i_fix - g_out * v_fix) / (1.0 - r_s * g_out);  // V, the string's top
        i_sum  = i_fix + g_out * (v_top - v_fix);                       // A

        // the selected tap, and the supply
        i_lk   = ilk_0 + ilk_1 * dt + ilk_lk * leak;                    // A
        k_line = line_0 + line_1 * dt + line_lk * leak;                 // 1/V
        k      = 0;
        for (j = 0; j <= N_STEPS; j++)
            if (tap[j]) k = j;
        v_tap  = (i_sum + i_lk) * (r_b + k * r_step);                   // V
        valid  = !$isunknown(tap) && $onehot(tap) && vdd >= vdd_min;
        vref   = valid ? v_tap * (1.0 + k_line * (vdd - vdd_par)) : 0.0;  // V
    end

    // Sets the named parameter; returns its index, or -1 for an unknown name. (An if chain:
    // Icarus 13 compares strings wrongly in a case statement inside a function.)
    function automatic int set_param(input string name, input real value);
        if      (name == "vdd_par" ) begin vdd_par = value; return 0;  end
        else if (name == "vdd_min" ) begin vdd_min = value; return 1;  end
        else if (name == "rs_27"   ) begin rs_27   = value; return 2;  end
        else if (name == "rs_tc1"  ) begin rs_tc1  = value; return 3;  end
        else if (name == "rs_tc2"  ) begin rs_tc2  = value; return 4;  end
        else if (name == "rb_27"   ) begin rb_27   = value; return 5;  end
        else if (name == "rb_tc1"  ) begin rb_tc1  = value; return 6;  end
        else if (name == "rb_tc2"  ) begin rb_tc2  = value; return 7;  end
        else if (name == "r1_27"   ) begin r1_27   = value; return 8;  end
        else if (name == "r1_tc1"  ) begin r1_tc1  = value; return 9;  end
        else if (name == "r1_tc2"  ) begin r1_tc2  = value; return 10; end
        else if (name == "r2_27"   ) begin r2_27   = value; return 11; end
        else if (name == "r2_tc1"  ) begin r2_tc1  = value; return 12; end
        else if (name == "r2_tc2"  ) begin r2_tc2  = value; return 13; end
        else if (name == "rpar_27" ) begin rpar_27 = value; return 14; end
        else if (name == "k_rt"    ) begin k_rt    = value; return 15; end
        else if (name == "mp_0"    ) begin mp_0    = value; return 16; end
        else if (name == "mp_1"    ) begin mp_1    = value; return 17; end
        else if (name == "mp_2"    ) begin mp_2    = value; return 18; end
        else if (name == "mp_lk"   ) begin mp_lk   = value; return 19; end
        else if (name == "nk_0"    ) begin nk_0    = value; return 20; end
        else if (name == "nk_1"    ) begin nk_1    = value; return 21; end
        else if (name == "nk_2"    ) begin nk_2    = value; return 22; end
        else if (name == "nk_lk"   ) begin nk_lk   = value; return 23; end
        else if (name == "wp_0"    ) begin wp_0    = value; return 24; end
        else if (name == "wp_1"    ) begin wp_1    = value; return 25; end
        else if (name == "wp_2"    ) begin wp_2    = value; return 26; end
        else if (name == "wp_lk"   ) begin wp_lk   = value; return 27; end
        else if (name == "wc_0"    ) begin wc_0    = value; return 28; end
        else if (name == "wc_1"    ) begin wc_1    = value; return 29; end
        else if (name == "wc_2"    ) begin wc_2    = value; return 30; end
        else if (name == "wc_lk"   ) begin wc_lk   = value; return 31; end
        else if (name == "vgs_0"   ) begin vgs_0   = value; return 32; end
        else if (name == "vgs_1"   ) begin vgs_1   = value; return 33; end
        else if (name == "vgs_c"   ) begin vgs_c   = value; return 34; end
        else if (name == "vgs_lk"  ) begin vgs_lk  = value; return 35; end
        else if (name == "v_fix"   ) begin v_fix   = value; return 36; end
        else if (name == "lamp_0"  ) begin lamp_0  = value; return 37; end
        else if (name == "lamp_1"  ) begin lamp_1  = value; return 38; end
        else if (name == "lamp_lk" ) begin lamp_lk = value; return 39; end
        else if (name == "lamc_0"  ) begin lamc_0  = value; return 40; end
        else if (name == "lamc_1"  ) begin lamc_1  = value; return 41; end
        else if (name == "lamc_lk" ) begin lamc_lk = value; return 42; end
        else if (name == "ilk_0"   ) begin ilk_0   = value; return 43; end
        else if (name == "ilk_1"   ) begin ilk_1   = value; return 44; end
        else if (name == "ilk_lk"  ) begin ilk_lk  = value; return 45; end
        else if (name == "line_0"  ) begin line_0  = value; return 46; end
        else if (name == "line_1"  ) begin line_1  = value; return 47; end
        else if (name == "line_lk" ) begin line_lk = value; return 48; end
        return -1;
    endfunction

    function automatic string param_name(input int idx);
        case (idx)
            0:  return "vdd_par";    1:  return "vdd_min";    2:  return "rs_27";
            3:  return "rs_tc1";     4:  return "rs_tc2";     5:  return "rb_27";
            6:  return "rb_tc1";     7:  return "rb_tc2";     8:  return "r1_27";
            9:  return "r1_tc1";     10: return "r1_tc2";     11: return "r2_27";
            12: return "r2_tc1";     13: return "r2_tc2";     14: return "rpar_27";
            15: return "k_rt";       16: return "mp_0";       17: return "mp_1";
            18: return "mp_2";       19: return "mp_lk";      20: return "nk_0";
            21: return "nk_1";       22: return "nk_2";       23: return "nk_lk";
            24: return "wp_0";       25: return "wp_1";       26: return "wp_2";
            27: return "wp_lk";      28: return "wc_0";       29: return "wc_1";
            30: return "wc_2";       31: return "wc_lk";      32: return "vgs_0";
            33: return "vgs_1";      34: return "vgs_c";      35: return "vgs_lk";
            36: return "v_fix";      37: return "lamp_0";     38: return "lamp_1";
            39: return "lamp_lk";    40: return "lamc_0";     41: return "lamc_1";
            42: return "lamc_lk";    43: return "ilk_0";      44: return "ilk_1";
            45: return "ilk_lk";     46: return "line_0";     47: return "line_1";
            48: return "line_lk";
            default: return "?";
        endcase
    endfunction

endmodule


module gotref_model (
    input  logic [4:0]  trim,
    input  real         vdd,
    input  real         temp_c,
    output real         vref,
    output logic        valid
);

    logic [31:0] tap;

    gotref_trim trim_decoder (.trim(trim), .tap(tap));
    gotref_model_core core (.tap(tap), .vdd(vdd), .temp_c(temp_c), .vref(vref), .valid(valid));

endmodule
