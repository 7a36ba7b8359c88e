* Range controller in the loop: ldo_ctrl in Icarus through d_cosim
* The deck drives clock_drive, reset_drive, en_req_drive and range_req_drive, and make
* ctrl builds build/ctrl/ldo_ctrl.vvp first. The bridges carry the logic's own delays from
* the kit's typical library: 50 ps through an input buffer, 0.25 ns from clock to output
* of a flop (sg13g2_dfrbp_1 into 23 fF), 0.1 ns output transitions.

* inputs through their source impedance
* A logic input's few fF against 1 kOhm make a pole at tens of GHz, so none is drawn.
rclock clock_drive clk 1k
rreset reset_drive rst_n 1k
ren_req en_req_drive en_req 1k
rrange_req range_req_drive range_req 1k

actrl_in [clk rst_n en_req range_req] [clk_d rst_n_d en_req_d range_req_d] ctrl_in
* One threshold, because a bridge with two passes through the unknown state, and
* Icarus counts both 0 to x and x to 1 as rising edges, so the logic ran at twice the clock.
.model ctrl_in adc_bridge(in_low={0.5*vcore} in_high={0.5*vcore} rise_delay=50p fall_delay=50p)
actrl [clk_d rst_n_d en_req_d range_req_d] [en_d hi1_d hi0_d range_done_d ready_d] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/ldo_ctrl.vvp"] delay=0.25n
actrl_out [en_d hi1_d hi0_d range_done_d ready_d] [en_out hi1_out hi0_out range_done ready] ctrl_out
.model ctrl_out dac_bridge(out_low=0 out_high={vcore} t_rise=0.1n t_fall=0.1n)

* outputs to the regulator's pins through their wiring
ren en_out en 1k
rhi1 hi1_out hi1 1k
rhi0 hi0_out hi0 1k
