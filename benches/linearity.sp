linearity: eleven hits from below 1000 to above 20000 e in one transient
.include benches/fixture.sp
.include spice/csa_core.spice
.include spice/csa_pixel.spice

vdd vdd 0 {vdd}
vinj vinj 0 {vdd}
xbench vdd in out sensed_pixel

* INJECTION
* One hit every 12 us, each 30 ns long. The injector turns on late and its efficiency moves
* with the corner, so three drives sit near 1000 e and the end drives reach past 1000 and
* 20000 e of measured charge at every corner and crossing, and the measurement fails where
* they do not. Two top drives let the fit stop at the first hit beyond 20000 e wherever the
* injector is strong.
xinjector vinj probe drive hold injector
vprobe probe in 0
ipulse drive 0 pwl(0 0 2u 0 2.001u 0.6u 2.03u 0.6u 2.031u 0
+ 14u 0 14.001u 0.8u 14.03u 0.8u 14.031u 0
+ 26u 0 26.001u 1.1u 26.03u 1.1u 26.031u 0
+ 38u 0 38.001u 1.5u 38.03u 1.5u 38.031u 0
+ 50u 0 50.001u 2.3u 50.03u 2.3u 50.031u 0
+ 62u 0 62.001u 3u 62.03u 3u 62.031u 0
+ 74u 0 74.001u 4.6u 74.03u 4.6u 74.031u 0
+ 86u 0 86.001u 6.6u 86.03u 6.6u 86.031u 0
+ 98u 0 98.001u 9u 98.03u 9u 98.031u 0
+ 110u 0 110.001u 12u 110.03u 12u 110.031u 0
+ 122u 0 122.001u 13.5u 122.03u 13.5u 122.031u 0)
vhold hold 0 pwl(0 0 1.99u 0 1.991u {vdd} 2.033u {vdd} 2.034u 0
+ 13.99u 0 13.991u {vdd} 14.033u {vdd} 14.034u 0
+ 25.99u 0 25.991u {vdd} 26.033u {vdd} 26.034u 0
+ 37.99u 0 37.991u {vdd} 38.033u {vdd} 38.034u 0
+ 49.99u 0 49.991u {vdd} 50.033u {vdd} 50.034u 0
+ 61.99u 0 61.991u {vdd} 62.033u {vdd} 62.034u 0
+ 73.99u 0 73.991u {vdd} 74.033u {vdd} 74.034u 0
+ 85.99u 0 85.991u {vdd} 86.033u {vdd} 86.034u 0
+ 97.99u 0 97.991u {vdd} 98.033u {vdd} 98.034u 0
+ 109.99u 0 109.991u {vdd} 110.033u {vdd} 110.034u 0
+ 121.99u 0 121.991u {vdd} 122.033u {vdd} 122.034u 0)

.option method=gear
.control
save v(out) i(vprobe)
tran 1n 132.1u 0 4n
wrdata linearity.txt v(out) i(vprobe)
.endc
.end
