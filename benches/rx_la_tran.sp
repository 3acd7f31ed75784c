Two limiting stages and two slicers at 2 Gb/s on PRBS7, small and limiting input
.include spice/rx_bias.sp
.include spice/rx_la_stage.sp
.include spice/rx_slicer.sp

vdd vdd 0 {vdd}
vss vss 0 0

* BIAS
iref vdd iref 50u
XBIAS iref nb pb vdd vss rx_bias
Cwire_pb pb vss 40f $ wire estimate, two 100 um bias lines from rx_bias at 0.2 fF/um

* CLOCKS
* Even slicers rise at 1.0 ns + m ns, odd slicers half a period later, each through 50 ohm into two inverters.
* Each clock is low for about 0.2 ns before its rising edge, as the delay line gives its slicer.
vce cke0 0 pulse(0 {vdd} 0.985n 30p 30p 760p 1n)
vco cko0 0 pulse(0 {vdd} 1.485n 30p 30p 760p 1n)
Rce cke0 cke1 50
Rco cko0 cko1 50
XCE1 cke2 cke1 vdd vdd sg13_lv_pmos w=4u l=0.13u
XCE2 cke2 cke1 vss vss sg13_lv_nmos w=2u l=0.13u
XCE3 clke cke2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
XCE4 clke cke2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XCO1 cko2 cko1 vdd vdd sg13_lv_pmos w=4u l=0.13u
XCO2 cko2 cko1 vss vss sg13_lv_nmos w=2u l=0.13u
XCO3 clko cko2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
XCO4 clko cko2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2

* DATA
* 200 ohm per side stands in for the follower outputs. Bit k starts at 0.7 ns + k times 0.5 ns, so the even
* slicer's edge m samples bit 2m and the odd slicer's edge m samples bit 2m+1.
vps sps 0 pwl(
+ 0.000n 0.2100 3.680n 0.2100 3.720n 0.2300 4.180n 0.2300 4.220n 0.2100 6.680n 0.2100
+ 6.720n 0.2300 7.680n 0.2300 7.720n 0.2100 9.680n 0.2100 9.720n 0.2300 10.180n 0.2300
+ 10.220n 0.2100 10.680n 0.2100 10.720n 0.2300 11.180n 0.2300 11.220n 0.2100 12.680n 0.2100
+ 12.720n 0.2300 14.680n 0.2300 14.720n 0.2100 15.680n 0.2100 15.720n 0.2300 16.180n 0.2300
+ 16.220n 0.2100 17.680n 0.2100 17.720n 0.2300 18.180n 0.2300 18.220n 0.2100 18.680n 0.2100
+ 18.720n 0.2300 19.680n 0.2300 19.720n 0.2100 20.680n 0.2100 20.720n 0.2300 22.180n 0.2300
+ 22.220n 0.2100 22.680n 0.2100 22.720n 0.2300 23.180n 0.2300 23.220n 0.2100 23.680n 0.2100
+ 23.720n 0.2300 24.180n 0.2300 24.220n 0.2100 25.180n 0.2100 25.220n 0.2300 27.680n 0.2300
+ 27.720n 0.2100 28.180n 0.2100 28.220n 0.2300 28.680n 0.2300 28.720n 0.2100 30.680n 0.2100
+ 30.720n 0.2300 32.180n 0.2300 32.220n 0.2100 33.680n 0.2100 33.720n 0.2300 34.180n 0.2300
+ 34.220n 0.2100 35.180n 0.2100 35.220n 0.2300 35.680n 0.2300 35.720n 0.2100 36.680n 0.2100
+ 36.720n 0.2300 37.680n 0.2300 37.720n 0.2100 38.180n 0.2100 38.220n 0.2300 39.180n 0.2300
+ 39.220n 0.2100 39.680n 0.2100 39.720n 0.2300 40.180n 0.2300 40.220n 0.2100 40.680n 0.2100
+ 40.720n 0.2300 41.680n 0.2300 41.720n 0.2100 42.180n 0.2100 42.220n 0.2300 44.180n 0.2300
+ 44.220n 0.2100 44.680n 0.2100 44.720n 0.2300 45.680n 0.2300 45.720n 0.2100 47.180n 0.2100
+ 47.220n 0.2300 48.180n 0.2300 48.220n 0.2100 48.680n 0.2100 48.720n 0.2300 49.180n 0.2300
+ 49.220n 0.2100 50.180n 0.2100 50.220n 0.2300 50.680n 0.2300 50.720n 0.2100 51.180n 0.2100
+ 51.220n 0.2300 52.680n 0.2300 52.720n 0.2100 53.180n 0.2100 53.220n 0.2300 54.680n 0.2300
+ 54.720n 0.2100 55.680n 0.2100 55.720n 0.2300 56.680n 0.2300 56.720n 0.2100 57.680n 0.2100
+ 57.720n 0.2300 58.180n 0.2300 58.220n 0.2100 58.680n 0.2100 58.720n 0.2300 59.180n 0.2300
+ 59.220n 0.2100 59.680n 0.2100 59.720n 0.2300 60.180n 0.2300 60.220n 0.2100 60.680n 0.2100
+ 60.720n 0.2300 64.180n 0.2300 64.220n 0.2100 67.180n 0.2100 67.220n 0.2300 67.680n 0.2300
+ 67.720n 0.2100 70.180n 0.2100 70.220n 0.2300 71.180n 0.2300 71.220n 0.2100 73.180n 0.2100
+ 73.220n 0.2300 73.680n 0.2300 73.720n 0.2100 74.180n 0.2100 74.220n 0.2300 74.680n 0.2300
+ 74.720n 0.2100 76.180n 0.2100 76.220n 0.2300 78.180n 0.2300 78.220n 0.2100 79.180n 0.2100
+ 79.220n 0.2300 79.680n 0.2300 79.720n 0.2100 81.180n 0.2100 81.220n 0.2300 81.680n 0.2300
+ 81.720n 0.2100 82.180n 0.2100 82.220n 0.2300 83.180n 0.2300 83.220n 0.2100 84.180n 0.2100
+ 84.220n 0.2300 85.680n 0.2300 85.720n 0.2100 86.180n 0.2100 86.220n 0.2300 86.680n 0.2300
+ 86.720n 0.2100 87.180n 0.2100 87.220n 0.2300 87.680n 0.2300 87.720n 0.2100 88.680n 0.2100
+ 88.720n 0.2300 91.180n 0.2300 91.220n 0.2100 91.680n 0.2100 91.720n 0.2300 92.180n 0.2300
+ 92.220n 0.2100 94.180n 0.2100 94.220n 0.2300 95.680n 0.2300 95.720n 0.2100 97.180n 0.2100
+ 97.220n 0.2300 97.680n 0.2300 97.720n 0.2100 98.680n 0.2100 98.720n 0.2300 99.180n 0.2300
+ 99.220n 0.2100 100.180n 0.2100 100.220n 0.2300 101.180n 0.2300 101.220n 0.2100 101.680n 0.2100
+ 101.720n 0.2300 102.680n 0.2300 102.720n 0.2100 103.180n 0.2100 103.220n 0.2300 103.680n 0.2300
+ 103.720n 0.2100 104.180n 0.2100 104.220n 0.2300 105.180n 0.2300 105.220n 0.2100 105.680n 0.2100
+ 105.720n 0.2300 107.680n 0.2300 107.720n 0.2100 108.180n 0.2100 108.220n 0.2300 109.180n 0.2300
+ 109.220n 0.2100 110.680n 0.2100 110.720n 0.2300 111.680n 0.2300 111.720n 0.2100 112.180n 0.2100
+ 112.220n 0.2300 112.680n 0.2300 112.720n 0.2100 113.680n 0.2100 113.720n 0.2300 114.180n 0.2300
+ 114.220n 0.2100 114.680n 0.2100 114.720n 0.2300 116.180n 0.2300 116.220n 0.2100 116.680n 0.2100
+ 116.720n 0.2300 118.180n 0.2300 118.220n 0.2100 119.180n 0.2100 119.220n 0.2300 120.180n 0.2300
+ 120.220n 0.2100 121.180n 0.2100 121.220n 0.2300 121.680n 0.2300 121.720n 0.2100 122.180n 0.2100
+ 122.220n 0.2300 122.680n 0.2300 122.720n 0.2100 123.180n 0.2100 123.220n 0.2300 123.680n 0.2300
+ 123.720n 0.2100 124.180n 0.2100 124.220n 0.2300 127.680n 0.2300 127.720n 0.2100 130.680n 0.2100
+ 130.720n 0.2300 131.180n 0.2300 131.220n 0.2100 133.680n 0.2100 133.720n 0.2300 134.680n 0.2300
+ 134.720n 0.2100
+ )
vns sns 0 pwl(
+ 0.000n 0.2300 3.680n 0.2300 3.720n 0.2100 4.180n 0.2100 4.220n 0.2300 6.680n 0.2300
+ 6.720n 0.2100 7.680n 0.2100 7.720n 0.2300 9.680n 0.2300 9.720n 0.2100 10.180n 0.2100
+ 10.220n 0.2300 10.680n 0.2300 10.720n 0.2100 11.180n 0.2100 11.220n 0.2300 12.680n 0.2300
+ 12.720n 0.2100 14.680n 0.2100 14.720n 0.2300 15.680n 0.2300 15.720n 0.2100 16.180n 0.2100
+ 16.220n 0.2300 17.680n 0.2300 17.720n 0.2100 18.180n 0.2100 18.220n 0.2300 18.680n 0.2300
+ 18.720n 0.2100 19.680n 0.2100 19.720n 0.2300 20.680n 0.2300 20.720n 0.2100 22.180n 0.2100
+ 22.220n 0.2300 22.680n 0.2300 22.720n 0.2100 23.180n 0.2100 23.220n 0.2300 23.680n 0.2300
+ 23.720n 0.2100 24.180n 0.2100 24.220n 0.2300 25.180n 0.2300 25.220n 0.2100 27.680n 0.2100
+ 27.720n 0.2300 28.180n 0.2300 28.220n 0.2100 28.680n 0.2100 28.720n 0.2300 30.680n 0.2300
+ 30.720n 0.2100 32.180n 0.2100 32.220n 0.2300 33.680n 0.2300 33.720n 0.2100 34.180n 0.2100
+ 34.220n 0.2300 35.180n 0.2300 35.220n 0.2100 35.680n 0.2100 35.720n 0.2300 36.680n 0.2300
+ 36.720n 0.2100 37.680n 0.2100 37.720n 0.2300 38.180n 0.2300 38.220n 0.2100 39.180n 0.2100
+ 39.220n 0.2300 39.680n 0.2300 39.720n 0.2100 40.180n 0.2100 40.220n 0.2300 40.680n 0.2300
+ 40.720n 0.2100 41.680n 0.2100 41.720n 0.2300 42.180n 0.2300 42.220n 0.2100 44.180n 0.2100
+ 44.220n 0.2300 44.680n 0.2300 44.720n 0.2100 45.680n 0.2100 45.720n 0.2300 47.180n 0.2300
+ 47.220n 0.2100 48.180n 0.2100 48.220n 0.2300 48.680n 0.2300 48.720n 0.2100 49.180n 0.2100
+ 49.220n 0.2300 50.180n 0.2300 50.220n 0.2100 50.680n 0.2100 50.720n 0.2300 51.180n 0.2300
+ 51.220n 0.2100 52.680n 0.2100 52.720n 0.2300 53.180n 0.2300 53.220n 0.2100 54.680n 0.2100
+ 54.720n 0.2300 55.680n 0.2300 55.720n 0.2100 56.680n 0.2100 56.720n 0.2300 57.680n 0.2300
+ 57.720n 0.2100 58.180n 0.2100 58.220n 0.2300 58.680n 0.2300 58.720n 0.2100 59.180n 0.2100
+ 59.220n 0.2300 59.680n 0.2300 59.720n 0.2100 60.180n 0.2100 60.220n 0.2300 60.680n 0.2300
+ 60.720n 0.2100 64.180n 0.2100 64.220n 0.2300 67.180n 0.2300 67.220n 0.2100 67.680n 0.2100
+ 67.720n 0.2300 70.180n 0.2300 70.220n 0.2100 71.180n 0.2100 71.220n 0.2300 73.180n 0.2300
+ 73.220n 0.2100 73.680n 0.2100 73.720n 0.2300 74.180n 0.2300 74.220n 0.2100 74.680n 0.2100
+ 74.720n 0.2300 76.180n 0.2300 76.220n 0.2100 78.180n 0.2100 78.220n 0.2300 79.180n 0.2300
+ 79.220n 0.2100 79.680n 0.2100 79.720n 0.2300 81.180n 0.2300 81.220n 0.2100 81.680n 0.2100
+ 81.720n 0.2300 82.180n 0.2300 82.220n 0.2100 83.180n 0.2100 83.220n 0.2300 84.180n 0.2300
+ 84.220n 0.2100 85.680n 0.2100 85.720n 0.2300 86.180n 0.2300 86.220n 0.2100 86.680n 0.2100
+ 86.720n 0.2300 87.180n 0.2300 87.220n 0.2100 87.680n 0.2100 87.720n 0.2300 88.680n 0.2300
+ 88.720n 0.2100 91.180n 0.2100 91.220n 0.2300 91.680n 0.2300 91.720n 0.2100 92.180n 0.2100
+ 92.220n 0.2300 94.180n 0.2300 94.220n 0.2100 95.680n 0.2100 95.720n 0.2300 97.180n 0.2300
+ 97.220n 0.2100 97.680n 0.2100 97.720n 0.2300 98.680n 0.2300 98.720n 0.2100 99.180n 0.2100
+ 99.220n 0.2300 100.180n 0.2300 100.220n 0.2100 101.180n 0.2100 101.220n 0.2300 101.680n 0.2300
+ 101.720n 0.2100 102.680n 0.2100 102.720n 0.2300 103.180n 0.2300 103.220n 0.2100 103.680n 0.2100
+ 103.720n 0.2300 104.180n 0.2300 104.220n 0.2100 105.180n 0.2100 105.220n 0.2300 105.680n 0.2300
+ 105.720n 0.2100 107.680n 0.2100 107.720n 0.2300 108.180n 0.2300 108.220n 0.2100 109.180n 0.2100
+ 109.220n 0.2300 110.680n 0.2300 110.720n 0.2100 111.680n 0.2100 111.720n 0.2300 112.180n 0.2300
+ 112.220n 0.2100 112.680n 0.2100 112.720n 0.2300 113.680n 0.2300 113.720n 0.2100 114.180n 0.2100
+ 114.220n 0.2300 114.680n 0.2300 114.720n 0.2100 116.180n 0.2100 116.220n 0.2300 116.680n 0.2300
+ 116.720n 0.2100 118.180n 0.2100 118.220n 0.2300 119.180n 0.2300 119.220n 0.2100 120.180n 0.2100
+ 120.220n 0.2300 121.180n 0.2300 121.220n 0.2100 121.680n 0.2100 121.720n 0.2300 122.180n 0.2300
+ 122.220n 0.2100 122.680n 0.2100 122.720n 0.2300 123.180n 0.2300 123.220n 0.2100 123.680n 0.2100
+ 123.720n 0.2300 124.180n 0.2300 124.220n 0.2100 127.680n 0.2100 127.720n 0.2300 130.680n 0.2300
+ 130.720n 0.2100 131.180n 0.2100 131.220n 0.2300 133.680n 0.2300 133.720n 0.2100 134.680n 0.2100
+ 134.720n 0.2300
+ )
vpl spl 0 pwl(
+ 0.000n 0.0700 3.680n 0.0700 3.720n 0.3700 4.180n 0.3700 4.220n 0.0700 6.680n 0.0700
+ 6.720n 0.3700 7.680n 0.3700 7.720n 0.0700 9.680n 0.0700 9.720n 0.3700 10.180n 0.3700
+ 10.220n 0.0700 10.680n 0.0700 10.720n 0.3700 11.180n 0.3700 11.220n 0.0700 12.680n 0.0700
+ 12.720n 0.3700 14.680n 0.3700 14.720n 0.0700 15.680n 0.0700 15.720n 0.3700 16.180n 0.3700
+ 16.220n 0.0700 17.680n 0.0700 17.720n 0.3700 18.180n 0.3700 18.220n 0.0700 18.680n 0.0700
+ 18.720n 0.3700 19.680n 0.3700 19.720n 0.0700 20.680n 0.0700 20.720n 0.3700 22.180n 0.3700
+ 22.220n 0.0700 22.680n 0.0700 22.720n 0.3700 23.180n 0.3700 23.220n 0.0700 23.680n 0.0700
+ 23.720n 0.3700 24.180n 0.3700 24.220n 0.0700 25.180n 0.0700 25.220n 0.3700 27.680n 0.3700
+ 27.720n 0.0700 28.180n 0.0700 28.220n 0.3700 28.680n 0.3700 28.720n 0.0700 30.680n 0.0700
+ 30.720n 0.3700 32.180n 0.3700 32.220n 0.0700 33.680n 0.0700 33.720n 0.3700 34.180n 0.3700
+ 34.220n 0.0700 35.180n 0.0700 35.220n 0.3700 35.680n 0.3700 35.720n 0.0700 36.680n 0.0700
+ 36.720n 0.3700 37.680n 0.3700 37.720n 0.0700 38.180n 0.0700 38.220n 0.3700 39.180n 0.3700
+ 39.220n 0.0700 39.680n 0.0700 39.720n 0.3700 40.180n 0.3700 40.220n 0.0700 40.680n 0.0700
+ 40.720n 0.3700 41.680n 0.3700 41.720n 0.0700 42.180n 0.0700 42.220n 0.3700 44.180n 0.3700
+ 44.220n 0.0700 44.680n 0.0700 44.720n 0.3700 45.680n 0.3700 45.720n 0.0700 47.180n 0.0700
+ 47.220n 0.3700 48.180n 0.3700 48.220n 0.0700 48.680n 0.0700 48.720n 0.3700 49.180n 0.3700
+ 49.220n 0.0700 50.180n 0.0700 50.220n 0.3700 50.680n 0.3700 50.720n 0.0700 51.180n 0.0700
+ 51.220n 0.3700 52.680n 0.3700 52.720n 0.0700 53.180n 0.0700 53.220n 0.3700 54.680n 0.3700
+ 54.720n 0.0700 55.680n 0.0700 55.720n 0.3700 56.680n 0.3700 56.720n 0.0700 57.680n 0.0700
+ 57.720n 0.3700 58.180n 0.3700 58.220n 0.0700 58.680n 0.0700 58.720n 0.3700 59.180n 0.3700
+ 59.220n 0.0700 59.680n 0.0700 59.720n 0.3700 60.180n 0.3700 60.220n 0.0700 60.680n 0.0700
+ 60.720n 0.3700 64.180n 0.3700 64.220n 0.0700 67.180n 0.0700 67.220n 0.3700 67.680n 0.3700
+ 67.720n 0.0700 70.180n 0.0700 70.220n 0.3700 71.180n 0.3700 71.220n 0.0700 73.180n 0.0700
+ 73.220n 0.3700 73.680n 0.3700 73.720n 0.0700 74.180n 0.0700 74.220n 0.3700 74.680n 0.3700
+ 74.720n 0.0700 76.180n 0.0700 76.220n 0.3700 78.180n 0.3700 78.220n 0.0700 79.180n 0.0700
+ 79.220n 0.3700 79.680n 0.3700 79.720n 0.0700 81.180n 0.0700 81.220n 0.3700 81.680n 0.3700
+ 81.720n 0.0700 82.180n 0.0700 82.220n 0.3700 83.180n 0.3700 83.220n 0.0700 84.180n 0.0700
+ 84.220n 0.3700 85.680n 0.3700 85.720n 0.0700 86.180n 0.0700 86.220n 0.3700 86.680n 0.3700
+ 86.720n 0.0700 87.180n 0.0700 87.220n 0.3700 87.680n 0.3700 87.720n 0.0700 88.680n 0.0700
+ 88.720n 0.3700 91.180n 0.3700 91.220n 0.0700 91.680n 0.0700 91.720n 0.3700 92.180n 0.3700
+ 92.220n 0.0700 94.180n 0.0700 94.220n 0.3700 95.680n 0.3700 95.720n 0.0700 97.180n 0.0700
+ 97.220n 0.3700 97.680n 0.3700 97.720n 0.0700 98.680n 0.0700 98.720n 0.3700 99.180n 0.3700
+ 99.220n 0.0700 100.180n 0.0700 100.220n 0.3700 101.180n 0.3700 101.220n 0.0700 101.680n 0.0700
+ 101.720n 0.3700 102.680n 0.3700 102.720n 0.0700 103.180n 0.0700 103.220n 0.3700 103.680n 0.3700
+ 103.720n 0.0700 104.180n 0.0700 104.220n 0.3700 105.180n 0.3700 105.220n 0.0700 105.680n 0.0700
+ 105.720n 0.3700 107.680n 0.3700 107.720n 0.0700 108.180n 0.0700 108.220n 0.3700 109.180n 0.3700
+ 109.220n 0.0700 110.680n 0.0700 110.720n 0.3700 111.680n 0.3700 111.720n 0.0700 112.180n 0.0700
+ 112.220n 0.3700 112.680n 0.3700 112.720n 0.0700 113.680n 0.0700 113.720n 0.3700 114.180n 0.3700
+ 114.220n 0.0700 114.680n 0.0700 114.720n 0.3700 116.180n 0.3700 116.220n 0.0700 116.680n 0.0700
+ 116.720n 0.3700 118.180n 0.3700 118.220n 0.0700 119.180n 0.0700 119.220n 0.3700 120.180n 0.3700
+ 120.220n 0.0700 121.180n 0.0700 121.220n 0.3700 121.680n 0.3700 121.720n 0.0700 122.180n 0.0700
+ 122.220n 0.3700 122.680n 0.3700 122.720n 0.0700 123.180n 0.0700 123.220n 0.3700 123.680n 0.3700
+ 123.720n 0.0700 124.180n 0.0700 124.220n 0.3700 127.680n 0.3700 127.720n 0.0700 130.680n 0.0700
+ 130.720n 0.3700 131.180n 0.3700 131.220n 0.0700 133.680n 0.0700 133.720n 0.3700 134.680n 0.3700
+ 134.720n 0.0700
+ )
vnl snl 0 pwl(
+ 0.000n 0.3700 3.680n 0.3700 3.720n 0.0700 4.180n 0.0700 4.220n 0.3700 6.680n 0.3700
+ 6.720n 0.0700 7.680n 0.0700 7.720n 0.3700 9.680n 0.3700 9.720n 0.0700 10.180n 0.0700
+ 10.220n 0.3700 10.680n 0.3700 10.720n 0.0700 11.180n 0.0700 11.220n 0.3700 12.680n 0.3700
+ 12.720n 0.0700 14.680n 0.0700 14.720n 0.3700 15.680n 0.3700 15.720n 0.0700 16.180n 0.0700
+ 16.220n 0.3700 17.680n 0.3700 17.720n 0.0700 18.180n 0.0700 18.220n 0.3700 18.680n 0.3700
+ 18.720n 0.0700 19.680n 0.0700 19.720n 0.3700 20.680n 0.3700 20.720n 0.0700 22.180n 0.0700
+ 22.220n 0.3700 22.680n 0.3700 22.720n 0.0700 23.180n 0.0700 23.220n 0.3700 23.680n 0.3700
+ 23.720n 0.0700 24.180n 0.0700 24.220n 0.3700 25.180n 0.3700 25.220n 0.0700 27.680n 0.0700
+ 27.720n 0.3700 28.180n 0.3700 28.220n 0.0700 28.680n 0.0700 28.720n 0.3700 30.680n 0.3700
+ 30.720n 0.0700 32.180n 0.0700 32.220n 0.3700 33.680n 0.3700 33.720n 0.0700 34.180n 0.0700
+ 34.220n 0.3700 35.180n 0.3700 35.220n 0.0700 35.680n 0.0700 35.720n 0.3700 36.680n 0.3700
+ 36.720n 0.0700 37.680n 0.0700 37.720n 0.3700 38.180n 0.3700 38.220n 0.0700 39.180n 0.0700
+ 39.220n 0.3700 39.680n 0.3700 39.720n 0.0700 40.180n 0.0700 40.220n 0.3700 40.680n 0.3700
+ 40.720n 0.0700 41.680n 0.0700 41.720n 0.3700 42.180n 0.3700 42.220n 0.0700 44.180n 0.0700
+ 44.220n 0.3700 44.680n 0.3700 44.720n 0.0700 45.680n 0.0700 45.720n 0.3700 47.180n 0.3700
+ 47.220n 0.0700 48.180n 0.0700 48.220n 0.3700 48.680n 0.3700 48.720n 0.0700 49.180n 0.0700
+ 49.220n 0.3700 50.180n 0.3700 50.220n 0.0700 50.680n 0.0700 50.720n 0.3700 51.180n 0.3700
+ 51.220n 0.0700 52.680n 0.0700 52.720n 0.3700 53.180n 0.3700 53.220n 0.0700 54.680n 0.0700
+ 54.720n 0.3700 55.680n 0.3700 55.720n 0.0700 56.680n 0.0700 56.720n 0.3700 57.680n 0.3700
+ 57.720n 0.0700 58.180n 0.0700 58.220n 0.3700 58.680n 0.3700 58.720n 0.0700 59.180n 0.0700
+ 59.220n 0.3700 59.680n 0.3700 59.720n 0.0700 60.180n 0.0700 60.220n 0.3700 60.680n 0.3700
+ 60.720n 0.0700 64.180n 0.0700 64.220n 0.3700 67.180n 0.3700 67.220n 0.0700 67.680n 0.0700
+ 67.720n 0.3700 70.180n 0.3700 70.220n 0.0700 71.180n 0.0700 71.220n 0.3700 73.180n 0.3700
+ 73.220n 0.0700 73.680n 0.0700 73.720n 0.3700 74.180n 0.3700 74.220n 0.0700 74.680n 0.0700
+ 74.720n 0.3700 76.180n 0.3700 76.220n 0.0700 78.180n 0.0700 78.220n 0.3700 79.180n 0.3700
+ 79.220n 0.0700 79.680n 0.0700 79.720n 0.3700 81.180n 0.3700 81.220n 0.0700 81.680n 0.0700
+ 81.720n 0.3700 82.180n 0.3700 82.220n 0.0700 83.180n 0.0700 83.220n 0.3700 84.180n 0.3700
+ 84.220n 0.0700 85.680n 0.0700 85.720n 0.3700 86.180n 0.3700 86.220n 0.0700 86.680n 0.0700
+ 86.720n 0.3700 87.180n 0.3700 87.220n 0.0700 87.680n 0.0700 87.720n 0.3700 88.680n 0.3700
+ 88.720n 0.0700 91.180n 0.0700 91.220n 0.3700 91.680n 0.3700 91.720n 0.0700 92.180n 0.0700
+ 92.220n 0.3700 94.180n 0.3700 94.220n 0.0700 95.680n 0.0700 95.720n 0.3700 97.180n 0.3700
+ 97.220n 0.0700 97.680n 0.0700 97.720n 0.3700 98.680n 0.3700 98.720n 0.0700 99.180n 0.0700
+ 99.220n 0.3700 100.180n 0.3700 100.220n 0.0700 101.180n 0.0700 101.220n 0.3700 101.680n 0.3700
+ 101.720n 0.0700 102.680n 0.0700 102.720n 0.3700 103.180n 0.3700 103.220n 0.0700 103.680n 0.0700
+ 103.720n 0.3700 104.180n 0.3700 104.220n 0.0700 105.180n 0.0700 105.220n 0.3700 105.680n 0.3700
+ 105.720n 0.0700 107.680n 0.0700 107.720n 0.3700 108.180n 0.3700 108.220n 0.0700 109.180n 0.0700
+ 109.220n 0.3700 110.680n 0.3700 110.720n 0.0700 111.680n 0.0700 111.720n 0.3700 112.180n 0.3700
+ 112.220n 0.0700 112.680n 0.0700 112.720n 0.3700 113.680n 0.3700 113.720n 0.0700 114.180n 0.0700
+ 114.220n 0.3700 114.680n 0.3700 114.720n 0.0700 116.180n 0.0700 116.220n 0.3700 116.680n 0.3700
+ 116.720n 0.0700 118.180n 0.0700 118.220n 0.3700 119.180n 0.3700 119.220n 0.0700 120.180n 0.0700
+ 120.220n 0.3700 121.180n 0.3700 121.220n 0.0700 121.680n 0.0700 121.720n 0.3700 122.180n 0.3700
+ 122.220n 0.0700 122.680n 0.0700 122.720n 0.3700 123.180n 0.3700 123.220n 0.0700 123.680n 0.0700
+ 123.720n 0.3700 124.180n 0.3700 124.220n 0.0700 127.680n 0.0700 127.720n 0.3700 130.680n 0.3700
+ 130.720n 0.0700 131.180n 0.0700 131.220n 0.3700 133.680n 0.3700 133.720n 0.0700 134.680n 0.0700
+ 134.720n 0.3700
+ )
Rsps sps a1ps 200
Rsns sns a1ns 200
Rspl spl a1pl 200
Rsnl snl a1nl 200

* SMALL INPUT
XLA1S a1ps a1ns b1ps b1ns pb vdd vss rx_la_stage
XLA2S b1ps b1ns c1ps c1ns pb vdd vss rx_la_stage
* wire estimates as in rx_bit, 0.2 fF/um
Cwire_a1ps a1ps vss 4f $ 20 um from the front end
Cwire_a1ns a1ns vss 4f $ as a1ps
Cwire_b1ps b1ps vss 4f $ 20 um, stage 1 to stage 2
Cwire_b1ns b1ns vss 4f $ as b1ps
Cwire_c1ps c1ps vss 10f $ 50 um to both slicers
Cwire_c1ns c1ns vss 10f $ as c1ps
XSES c1ps c1ns clke qes qbes vdd vss rx_slicer
XSOS c1ps c1ns clko qos qbos vdd vss rx_slicer

* LIMITING INPUT
XLA1L a1pl a1nl b1pl b1nl pb vdd vss rx_la_stage
XLA2L b1pl b1nl c1pl c1nl pb vdd vss rx_la_stage
Cwire_a1pl a1pl vss 4f $ as the small input's chain
Cwire_a1nl a1nl vss 4f
Cwire_b1pl b1pl vss 4f
Cwire_b1nl b1nl vss 4f
Cwire_c1pl c1pl vss 10f
Cwire_c1nl c1nl vss 10f
XSEL c1pl c1nl clke qel qbel vdd vss rx_slicer
XSOL c1pl c1nl clko qol qbol vdd vss rx_slicer

* demux latch data input (4u/2u) as the slicer load
XDES1 0 qes vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XDES2 0 qes vss vss sg13_lv_nmos w=2u l=0.13u
XDOS1 0 qos vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XDOS2 0 qos vss vss sg13_lv_nmos w=2u l=0.13u
XDEL1 0 qel vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XDEL2 0 qel vss vss sg13_lv_nmos w=2u l=0.13u
XDOL1 0 qol vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XDOL2 0 qol vss vss sg13_lv_nmos w=2u l=0.13u

.control
set num_threads=1
* sent bits, PRBS7 (x^7 + x^6 + 1) from the all-ones state
compose sent values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0
* The largest step is 20 ps rather than the 5 ps print step, which took the run from 260 to 74
* CPU s at typical with the same counts at typical, slow and fast; decisions are read after linearize.
tran 5p 132n 0 20p
linearize v(qes) v(qos) v(qel) v(qol)
* compare 127 decisions of each slicer, each read 0.9 ns after its clock edge
let la_errors_small = 0
let la_errors_large = 0
let la_bits = 0
let m = 3
while m < 130
  let ie = (1.94e-9 + m*1e-9)/5e-12
  let io = (2.44e-9 + m*1e-9)/5e-12
  let be = sent[2*m]
  let bo = sent[2*m+1]
  let des = v(qes)[ie] gt 0.6
  let dos = v(qos)[io] gt 0.6
  let del = v(qel)[ie] gt 0.6
  let dol = v(qol)[io] gt 0.6
  let la_errors_small = la_errors_small + (des ne be) + (dos ne bo)
  let la_errors_large = la_errors_large + (del ne be) + (dol ne bo)
  let la_bits = la_bits + 2
  let m = m + 1
end
echo "la_errors_small = $&la_errors_small"
echo "la_errors_large = $&la_errors_large"
echo "la_bits = $&la_bits"
.endc
.end
