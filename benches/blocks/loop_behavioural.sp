loop with behavioural blocks, wide gear, N = 32
.include corner.spice

.param ratio=32 kvco=352e6 f0=800e6 v0=0.85 icp=10u rzero=14k c1=195p c2=8p tstep0=0.5n
.option method=trap

* REFERENCE
Vref ref_half 0 pulse(0 1.8 {40n - tstep0} 50p 50p 20n 40n)

* DETECTOR
Aref [ref_half feedback] [ref_d fb_d] to_digital
Aup one ref_d null clear up_q up_qb flop
Adown one fb_d null clear down_q down_qb flop
Aand [up_q down_q] both_d and_gate
Adelay both_d both_late delay_gate
Aclear [both_late hold_d] clear or_gate
.model or_gate d_or(rise_delay=20p fall_delay=20p)
* The detector is held in reset until the falling ref_half edge before the first counted edges.
Vhold hold 0 pwl(0 1.8 {20n - tstep0} 1.8 {20n - tstep0 + 50p} 0)
Ahold [hold] [hold_d] to_digital
Aout [up_q down_q] [up down] to_analog
Vone one_a 0 1.8
Aone [one_a] [one] to_digital
.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
.model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p)
.model and_gate d_and(rise_delay=20p fall_delay=20p)
.model delay_gate d_buffer(rise_delay=250p fall_delay=20p)

* PUMP AND FILTER
Bpump 0 vctrl i = {icp} * (v(up) - v(down)) / 1.8
Rzero vctrl mid {rzero}
C1 mid 0 {c1}
C2 vctrl 0 {c2}
.ic v(vctrl)={v0} v(mid)={v0}

* OSCILLATOR AND DIVIDER
* The deviation alone is integrated, so the phase node stays small and keeps its precision.
Bdeviation 0 deviation i = {kvco} * (v(vctrl) - {v0})
Cdeviation deviation 0 1
.ic v(deviation)=0
Bfeedback feedback 0 v = 1.8 * u(0.5 - ((({f0} * time + v(deviation)) / {ratio}) - floor(({f0} * time + v(deviation)) / {ratio})))

.tran 10p 8u 0 10p uic
.control
run
wrdata loop_behavioural.txt v(ref_half) v(feedback) v(vctrl)
.endc
.end
