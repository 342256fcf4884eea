* the amplifier held enabled: bias_en and cascode high, start and clamp low, each from a
* kit inverter on the drivers' own rail vdd_drv
vlow low 0 0
vhigh high 0 {vdd_core}
xdbias bias_en low vdd_drv 0 sg13g2_inv_1
xdstart start high vdd_drv 0 sg13g2_inv_1
xdcascode cascode low vdd_drv 0 sg13g2_inv_1
xdclamp clamp high vdd_drv 0 sg13g2_inv_1
