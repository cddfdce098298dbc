Controller and driver in d_cosim, relock from preset codes

* Bridges and the model, each with a delay of 1 ps
.model clock_in adc_bridge (in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge (out_low=0 out_high=0.7 out_undef=0.35 input_load=1f t_rise=10p t_fall=10p)
.model high d_pullup
.model low d_pulldown
.model ctrl d_cosim simulation="./slotune_cosim.so" delay=1p

* Reference clock and reset
Vref ref 0 PULSE(0 0.7 1n 20p 20p 1.98n 4n)
Vrst rst 0 PWL(0 0 23n 0 23.02n 0.7)
abridge [ref rst] [ref_d rst_d] clock_in

* Feedback from the reference and sampler held low, preset relock at ratio 2 (N = 16) with pump 7, fine 36 and
* band 49. With no feedback the loop would slip a cycle every reference cycle, and the slips would steer the band.
atie_low zero low
atie_high one high

actrl [ref_d rst_d ref_d zero zero zero one zero one
+  zero one one one  one zero zero one zero zero  zero zero one one zero zero zero one]
+ [b7 b6 b5 b4 b3 b2 b1 b0 f5 f4 f3 f2 f1 f0 p3 p2 p1 p0 m1 m0
+  pfd_en restart lock fail busy marker done e2 e1 e0] ctrl

* Outputs as voltages
aout [b7 b6 b5 b4 b3 b2 b1 b0 p3 p2 p1 p0 m1 m0 pfd_en restart fail done]
+ [vb7 vb6 vb5 vb4 vb3 vb2 vb1 vb0 vp3 vp2 vp1 vp0 vm1 vm0 vpfd vrestart vfail vdone] to_analog

.tran 1n 200n
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata cosim_preset.txt v(vb7) v(vb6) v(vb5) v(vb4) v(vb3) v(vb2) v(vb1) v(vb0) v(vp3) v(vp2) v(vp1) v(vp0) v(vm1) v(vm0) v(vpfd) v(vrestart) v(vfail) v(vdone)
.endc
.end
