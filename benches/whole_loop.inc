* SUPPLIES
* Board decoupling sits behind each supply's source resistance.
Vvdd vdd_src 0 pwl(0 0 2u {vdd})
Rvdd vdd_src vdd 1
Cvdd vdd 0 100n
Vpvdd pvdd_dc 0 pwl(0 0 2u {pvdd})
Vripple pvdd_src pvdd_dc sin(0 {ripple} 20k 20u)
Rpvdd pvdd_src pvdd 50m
Cpvdd pvdd 0 1u
Vmid mid_src 0 pwl(0 0 2u {pvdd/2})
Rmid mid_src mid 0.1

* INPUTS
Rpwm pwm_src pwm_in 1k
Vclk clk_src 0 pulse(0 {vdd} 0.2u 1n 1n 650.04n 1.302083u)
Rclk clk_src clk 1k
Vrst rst_src 0 pwl(0 0 3u 0 3.001u {vdd})
Rrst rst_src rst_n 1k
Vref vref_src 0 pwl(0 0 2u 0.6)
Rref vref_src vref 1k

* RECEIVER
Lcoil out coil 10u
Rcoil coil recv 2.41
Rrecv recv mid 32

Xdut pwm_in clk rst_n vref mid out cal_done cal_limit vdd pvdd 0 dogla
Ccal cal_done 0 10f
Climit cal_limit 0 10f
