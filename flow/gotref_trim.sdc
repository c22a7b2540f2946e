# Timing constraints of the trim decoder gotref_trim, for the kit's stock OpenROAD flow
# (flow/gotref_trim_flow.sh; Gotref design review, R5).
#
# The decoder is combinational, trim[4:0] to tap[31:0], with no clock of its own. A
# virtual clock stands for the clock of the chip's logic that writes the trim pins, so
# that every pin-to-tap path has a setup and a hold check: the input delay is that
# logic's clock-to-output and wiring, the output delay the part of the cycle kept for
# the tap switch. 10 ns (100 MHz) is faster than any logic that writes a trim code.
# Times in ns, capacitance in pF (the kit's Liberty units).

current_design gotref_trim

set period 10.0
create_clock -name vclk -period $period

# 20 % of the cycle on each side, both for the latest (setup) and earliest (hold) edge.
set_input_delay  [expr {0.2 * $period}] -clock vclk [all_inputs]
set_output_delay [expr {0.2 * $period}] -clock vclk [all_outputs]

# The pins are driven by the smallest buffer of the kit; each tap drives one NMOS switch
# gate (0.3 x 0.5 um, about 2.3 fF at 15 fF/um2) and its wire to the output string: 10 fF.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# A 5 % derate on cell and net delays (Gotref specification, §11): late paths 5 % slower,
# early paths 5 % faster, at both Liberty corners.
set_timing_derate -late 1.05
set_timing_derate -early 0.95
