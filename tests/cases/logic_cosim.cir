kerfclk_logic in ngspice through d_cosim

* iverilog -o kerfclk_logic_cosim must have written the compiled logic beside this deck

* clk62 at 62.5 MHz and rst_n released at 100 ns, every other input low
vclk clk 0 pulse(0 1.2 0 0.1n 0.1n 7.9n 16n)
vrst rstn 0 pwl(0 0 100n 0 100.1n 1.2)
vlow low 0 0

aadc [clk rstn low low low low low low low low low low low low low low low low low] [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18] adc
.model adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)

* the first node of each list is the vector's top bit
adut [d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] [q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] dut
.model dut d_cosim simulation="ivlng" sim_args=["kerfclk_logic_cosim"]

adac [q10 q9 q12] [en pre clr] dac
.model dac dac_bridge(out_low=0 out_high=1.2 t_rise=10p t_fall=10p)
ren en 0 1meg
rpre pre 0 1meg
rclr clr 0 1meg

.control
tran 1n 400n
meas tran en_rise when v(en)=0.6 rise=1
meas tran clr_fall when v(clr)=0.6 fall=1
meas tran pre_start find v(pre) at=50n
rusage all
quit
.endc
.end
