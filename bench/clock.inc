* 1 MHz calibration clock at VOUT's level, 5 ns edges, through 1 kohm
vclkref clkref 0 pulse(0 1 0.5u 5n 5n 495n 1u)
bclk clkraw 0 v = v(VOUT) * v(clkref)
rclk clkraw CLK 1k
