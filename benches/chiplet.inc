* the chiplet's 250 MHz clock and its reset, released at 5 ns, each through a kit inverter
* on the drivers' own rail vdd_drv
vclk clk_n 0 pulse({vdd_core} 0 1n 50p 50p 1.95n 4n)
vrst rst_src 0 pwl(0 {vdd_core} 5n {vdd_core} 5.05n 0)
xdclk clk clk_n vdd_drv 0 sg13g2_inv_2
xdrst rst_n rst_src vdd_drv 0 sg13g2_inv_1
