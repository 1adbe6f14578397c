* The benches' 16 MHz clock for aaf4's logic, as a digital node that runs while run is high
.subckt bench_clock run d_clk
aclk_run [run] [d_run] trim_ctrl_in
vcontrol control 0 0
aclk_free control d_free clock_16m
aclk_gate [d_free d_run] d_clk clock_gate
.model clock_16m d_osc(cntl_array=[0 1] freq_array=[16e6 16e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-10 fall_delay=1e-10)
.model clock_gate d_and(rise_delay=1e-10 fall_delay=1e-10)
.ends bench_clock
