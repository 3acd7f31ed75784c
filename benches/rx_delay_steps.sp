Delay line code steps with the clock running, divider edges counted
.include spice/clk_spine.sp
.include spice/rx_delay.sp
.include spice/rx_slicer.sp
.include spice/cmos_div2.sp

* SUPPLIES
Vdd vdd 0 {vdd}

* CLOCK
* 149 cycles at 1 GHz, then held low so that every edge leaves the line before the count
Vck ck_source 0 pwl(0 0 0.10n 0 0.14n {vdd} 0.60n {vdd} 0.64n 0 1.10n 0 1.14n {vdd} 1.60n {vdd} 1.64n 0 2.10n 0 2.14n {vdd} 2.60n {vdd} 2.64n 0 3.10n 0 3.14n {vdd} 3.60n {vdd} 3.64n 0 4.10n 0 4.14n {vdd} 4.60n {vdd} 4.64n 0 5.10n 0 5.14n {vdd} 5.60n {vdd} 5.64n 0 6.10n 0 6.14n {vdd} 6.60n {vdd} 6.64n 0 7.10n 0 7.14n {vdd} 7.60n {vdd} 7.64n 0 8.10n 0 8.14n {vdd} 8.60n {vdd} 8.64n 0 9.10n 0 9.14n {vdd} 9.60n {vdd} 9.64n 0 10.10n 0 10.14n {vdd} 10.60n {vdd} 10.64n 0 11.10n 0 11.14n {vdd} 11.60n {vdd} 11.64n 0 12.10n 0 12.14n {vdd} 12.60n {vdd} 12.64n 0 13.10n 0 13.14n {vdd} 13.60n {vdd} 13.64n 0 14.10n 0 14.14n {vdd} 14.60n {vdd} 14.64n 0 15.10n 0 15.14n {vdd} 15.60n {vdd} 15.64n 0 16.10n 0 16.14n {vdd} 16.60n {vdd} 16.64n 0 17.10n 0 17.14n {vdd} 17.60n {vdd} 17.64n 0 18.10n 0 18.14n {vdd} 18.60n {vdd} 18.64n 0 19.10n 0 19.14n {vdd} 19.60n {vdd} 19.64n 0 20.10n 0 20.14n {vdd} 20.60n {vdd} 20.64n 0 21.10n 0 21.14n {vdd} 21.60n {vdd} 21.64n 0 22.10n 0 22.14n {vdd} 22.60n {vdd} 22.64n 0 23.10n 0 23.14n {vdd} 23.60n {vdd} 23.64n 0 24.10n 0 24.14n {vdd} 24.60n {vdd} 24.64n 0 25.10n 0 25.14n {vdd} 25.60n {vdd} 25.64n 0 26.10n 0 26.14n {vdd} 26.60n {vdd} 26.64n 0 27.10n 0 27.14n {vdd} 27.60n {vdd} 27.64n 0 28.10n 0 28.14n {vdd} 28.60n {vdd} 28.64n 0 29.10n 0 29.14n {vdd} 29.60n {vdd} 29.64n 0 30.10n 0 30.14n {vdd} 30.60n {vdd} 30.64n 0 31.10n 0 31.14n {vdd} 31.60n {vdd} 31.64n 0 32.10n 0 32.14n {vdd} 32.60n {vdd} 32.64n 0 33.10n 0 33.14n {vdd} 33.60n {vdd} 33.64n 0 34.10n 0 34.14n {vdd} 34.60n {vdd} 34.64n 0 35.10n 0 35.14n {vdd} 35.60n {vdd} 35.64n 0 36.10n 0 36.14n {vdd} 36.60n {vdd} 36.64n 0 37.10n 0 37.14n {vdd} 37.60n {vdd} 37.64n 0 38.10n 0 38.14n {vdd} 38.60n {vdd} 38.64n 0 39.10n 0 39.14n {vdd} 39.60n {vdd} 39.64n 0 40.10n 0 40.14n {vdd} 40.60n {vdd} 40.64n 0 41.10n 0 41.14n {vdd} 41.60n {vdd} 41.64n 0 42.10n 0 42.14n {vdd} 42.60n {vdd} 42.64n 0 43.10n 0 43.14n {vdd} 43.60n {vdd} 43.64n 0 44.10n 0 44.14n {vdd} 44.60n {vdd} 44.64n 0 45.10n 0 45.14n {vdd} 45.60n {vdd} 45.64n 0 46.10n 0 46.14n {vdd} 46.60n {vdd} 46.64n 0 47.10n 0 47.14n {vdd} 47.60n {vdd} 47.64n 0 48.10n 0 48.14n {vdd} 48.60n {vdd} 48.64n 0 49.10n 0 49.14n {vdd} 49.60n {vdd} 49.64n 0 50.10n 0 50.14n {vdd} 50.60n {vdd} 50.64n 0 51.10n 0 51.14n {vdd} 51.60n {vdd} 51.64n 0 52.10n 0 52.14n {vdd} 52.60n {vdd} 52.64n 0 53.10n 0 53.14n {vdd} 53.60n {vdd} 53.64n 0 54.10n 0 54.14n {vdd} 54.60n {vdd} 54.64n 0 55.10n 0 55.14n {vdd} 55.60n {vdd} 55.64n 0 56.10n 0 56.14n {vdd} 56.60n {vdd} 56.64n 0 57.10n 0 57.14n {vdd} 57.60n {vdd} 57.64n 0 58.10n 0 58.14n {vdd} 58.60n {vdd} 58.64n 0 59.10n 0 59.14n {vdd} 59.60n {vdd} 59.64n 0 60.10n 0 60.14n {vdd} 60.60n {vdd} 60.64n 0 61.10n 0 61.14n {vdd} 61.60n {vdd} 61.64n 0 62.10n 0 62.14n {vdd} 62.60n {vdd} 62.64n 0 63.10n 0 63.14n {vdd} 63.60n {vdd} 63.64n 0 64.10n 0 64.14n {vdd} 64.60n {vdd} 64.64n 0 65.10n 0 65.14n {vdd} 65.60n {vdd} 65.64n 0 66.10n 0 66.14n {vdd} 66.60n {vdd} 66.64n 0 67.10n 0 67.14n {vdd} 67.60n {vdd} 67.64n 0 68.10n 0 68.14n {vdd} 68.60n {vdd} 68.64n 0 69.10n 0 69.14n {vdd} 69.60n {vdd} 69.64n 0 70.10n 0 70.14n {vdd} 70.60n {vdd} 70.64n 0 71.10n 0 71.14n {vdd} 71.60n {vdd} 71.64n 0 72.10n 0 72.14n {vdd} 72.60n {vdd} 72.64n 0 73.10n 0 73.14n {vdd} 73.60n {vdd} 73.64n 0 74.10n 0 74.14n {vdd} 74.60n {vdd} 74.64n 0 75.10n 0 75.14n {vdd} 75.60n {vdd} 75.64n 0 76.10n 0 76.14n {vdd} 76.60n {vdd} 76.64n 0 77.10n 0 77.14n {vdd} 77.60n {vdd} 77.64n 0 78.10n 0 78.14n {vdd} 78.60n {vdd} 78.64n 0 79.10n 0 79.14n {vdd} 79.60n {vdd} 79.64n 0 80.10n 0 80.14n {vdd} 80.60n {vdd} 80.64n 0 81.10n 0 81.14n {vdd} 81.60n {vdd} 81.64n 0 82.10n 0 82.14n {vdd} 82.60n {vdd} 82.64n 0 83.10n 0 83.14n {vdd} 83.60n {vdd} 83.64n 0 84.10n 0 84.14n {vdd} 84.60n {vdd} 84.64n 0 85.10n 0 85.14n {vdd} 85.60n {vdd} 85.64n 0 86.10n 0 86.14n {vdd} 86.60n {vdd} 86.64n 0 87.10n 0 87.14n {vdd} 87.60n {vdd} 87.64n 0 88.10n 0 88.14n {vdd} 88.60n {vdd} 88.64n 0 89.10n 0 89.14n {vdd} 89.60n {vdd} 89.64n 0 90.10n 0 90.14n {vdd} 90.60n {vdd} 90.64n 0 91.10n 0 91.14n {vdd} 91.60n {vdd} 91.64n 0 92.10n 0 92.14n {vdd} 92.60n {vdd} 92.64n 0 93.10n 0 93.14n {vdd} 93.60n {vdd} 93.64n 0 94.10n 0 94.14n {vdd} 94.60n {vdd} 94.64n 0 95.10n 0 95.14n {vdd} 95.60n {vdd} 95.64n 0 96.10n 0 96.14n {vdd} 96.60n {vdd} 96.64n 0 97.10n 0 97.14n {vdd} 97.60n {vdd} 97.64n 0 98.10n 0 98.14n {vdd} 98.60n {vdd} 98.64n 0 99.10n 0 99.14n {vdd} 99.60n {vdd} 99.64n 0 100.10n 0 100.14n {vdd} 100.60n {vdd} 100.64n 0 101.10n 0 101.14n {vdd} 101.60n {vdd} 101.64n 0 102.10n 0 102.14n {vdd} 102.60n {vdd} 102.64n 0 103.10n 0 103.14n {vdd} 103.60n {vdd} 103.64n 0 104.10n 0 104.14n {vdd} 104.60n {vdd} 104.64n 0 105.10n 0 105.14n {vdd} 105.60n {vdd} 105.64n 0 106.10n 0 106.14n {vdd} 106.60n {vdd} 106.64n 0 107.10n 0 107.14n {vdd} 107.60n {vdd} 107.64n 0 108.10n 0 108.14n {vdd} 108.60n {vdd} 108.64n 0 109.10n 0 109.14n {vdd} 109.60n {vdd} 109.64n 0 110.10n 0 110.14n {vdd} 110.60n {vdd} 110.64n 0 111.10n 0 111.14n {vdd} 111.60n {vdd} 111.64n 0 112.10n 0 112.14n {vdd} 112.60n {vdd} 112.64n 0 113.10n 0 113.14n {vdd} 113.60n {vdd} 113.64n 0 114.10n 0 114.14n {vdd} 114.60n {vdd} 114.64n 0 115.10n 0 115.14n {vdd} 115.60n {vdd} 115.64n 0 116.10n 0 116.14n {vdd} 116.60n {vdd} 116.64n 0 117.10n 0 117.14n {vdd} 117.60n {vdd} 117.64n 0 118.10n 0 118.14n {vdd} 118.60n {vdd} 118.64n 0 119.10n 0 119.14n {vdd} 119.60n {vdd} 119.64n 0 120.10n 0 120.14n {vdd} 120.60n {vdd} 120.64n 0 121.10n 0 121.14n {vdd} 121.60n {vdd} 121.64n 0 122.10n 0 122.14n {vdd} 122.60n {vdd} 122.64n 0 123.10n 0 123.14n {vdd} 123.60n {vdd} 123.64n 0 124.10n 0 124.14n {vdd} 124.60n {vdd} 124.64n 0 125.10n 0 125.14n {vdd} 125.60n {vdd} 125.64n 0 126.10n 0 126.14n {vdd} 126.60n {vdd} 126.64n 0 127.10n 0 127.14n {vdd} 127.60n {vdd} 127.64n 0 128.10n 0 128.14n {vdd} 128.60n {vdd} 128.64n 0 129.10n 0 129.14n {vdd} 129.60n {vdd} 129.64n 0 130.10n 0 130.14n {vdd} 130.60n {vdd} 130.64n 0 131.10n 0 131.14n {vdd} 131.60n {vdd} 131.64n 0 132.10n 0 132.14n {vdd} 132.60n {vdd} 132.64n 0 133.10n 0 133.14n {vdd} 133.60n {vdd} 133.64n 0 134.10n 0 134.14n {vdd} 134.60n {vdd} 134.64n 0 135.10n 0 135.14n {vdd} 135.60n {vdd} 135.64n 0 136.10n 0 136.14n {vdd} 136.60n {vdd} 136.64n 0 137.10n 0 137.14n {vdd} 137.60n {vdd} 137.64n 0 138.10n 0 138.14n {vdd} 138.60n {vdd} 138.64n 0 139.10n 0 139.14n {vdd} 139.60n {vdd} 139.64n 0 140.10n 0 140.14n {vdd} 140.60n {vdd} 140.64n 0 141.10n 0 141.14n {vdd} 141.60n {vdd} 141.64n 0 142.10n 0 142.14n {vdd} 142.60n {vdd} 142.64n 0 143.10n 0 143.14n {vdd} 143.60n {vdd} 143.64n 0 144.10n 0 144.14n {vdd} 144.60n {vdd} 144.64n 0 145.10n 0 145.14n {vdd} 145.60n {vdd} 145.64n 0 146.10n 0 146.14n {vdd} 146.60n {vdd} 146.64n 0 147.10n 0 147.14n {vdd} 147.60n {vdd} 147.64n 0 148.10n 0 148.14n {vdd} 148.60n {vdd} 148.64n 0)
Rck ck_source in 50
Xspine in ck vdd 0 clk_spine

* CODE
* one Gray step every 2.37 ns, 0 to 31 and back, so the steps land at every phase of the clock, 30 ps edges behind 1 kohm
Vg0 gs0 0 pwl(0 0 2.20n {0} 2.23n {vdd} 6.94n {vdd} 6.97n {0} 11.68n {0} 11.71n {vdd} 16.42n {vdd} 16.45n {0} 21.16n {0} 21.19n {vdd} 25.90n {vdd} 25.93n {0} 30.64n {0} 30.67n {vdd} 35.38n {vdd} 35.41n {0} 40.12n {0} 40.15n {vdd} 44.86n {vdd} 44.89n {0} 49.60n {0} 49.63n {vdd} 54.34n {vdd} 54.37n {0} 59.08n {0} 59.11n {vdd} 63.82n {vdd} 63.85n {0} 68.56n {0} 68.59n {vdd} 73.30n {vdd} 73.33n {0} 75.67n {0} 75.70n {vdd} 80.41n {vdd} 80.44n {0} 85.15n {0} 85.18n {vdd} 89.89n {vdd} 89.92n {0} 94.63n {0} 94.66n {vdd} 99.37n {vdd} 99.40n {0} 104.11n {0} 104.14n {vdd} 108.85n {vdd} 108.88n {0} 113.59n {0} 113.62n {vdd} 118.33n {vdd} 118.36n {0} 123.07n {0} 123.10n {vdd} 127.81n {vdd} 127.84n {0} 132.55n {0} 132.58n {vdd} 137.29n {vdd} 137.32n {0} 142.03n {0} 142.06n {vdd} 146.77n {vdd} 146.80n {0})
Rg0 gs0 g0 1k
Vg1 gs1 0 pwl(0 0 4.57n {0} 4.60n {vdd} 14.05n {vdd} 14.08n {0} 23.53n {0} 23.56n {vdd} 33.01n {vdd} 33.04n {0} 42.49n {0} 42.52n {vdd} 51.97n {vdd} 52.00n {0} 61.45n {0} 61.48n {vdd} 70.93n {vdd} 70.96n {0} 78.04n {0} 78.07n {vdd} 87.52n {vdd} 87.55n {0} 97.00n {0} 97.03n {vdd} 106.48n {vdd} 106.51n {0} 115.96n {0} 115.99n {vdd} 125.44n {vdd} 125.47n {0} 134.92n {0} 134.95n {vdd} 144.40n {vdd} 144.43n {0})
Rg1 gs1 g1 1k
Vg2 gs2 0 pwl(0 0 9.31n {0} 9.34n {vdd} 28.27n {vdd} 28.30n {0} 47.23n {0} 47.26n {vdd} 66.19n {vdd} 66.22n {0} 82.78n {0} 82.81n {vdd} 101.74n {vdd} 101.77n {0} 120.70n {0} 120.73n {vdd} 139.66n {vdd} 139.69n {0})
Rg2 gs2 g2 1k
Vg3 gs3 0 pwl(0 0 18.79n {0} 18.82n {vdd} 56.71n {vdd} 56.74n {0} 92.26n {0} 92.29n {vdd} 130.18n {vdd} 130.21n {0})
Rg3 gs3 g3 1k
Vg4 gs4 0 pwl(0 0 37.75n {0} 37.78n {vdd} 111.22n {vdd} 111.25n {0})
Rg4 gs4 g4 1k

Xline ck g0 g1 g2 g3 g4 cko ckob cks ckbs vdd 0 rx_delay

* LOADS
* a bit's even line: its slicer and the demux
Vinp inp 0 0.40
Vinn inn 0 0.39
Xeven inp inn cks de deb vdd 0 rx_slicer
* the demux's first divider behind its clock input inverters
XMPD1 k1 ckob vdd vdd sg13_lv_pmos w=3u l=0.13u
XMND1 k1 ckob 0 0 sg13_lv_nmos w=1.5u l=0.13u
XMPD2 k1b cko vdd vdd sg13_lv_pmos w=3u l=0.13u
XMND2 k1b cko 0 0 sg13_lv_nmos w=1.5u l=0.13u
Xdiv k1 k1b vdd h hb vdd 0 cmos_div2

.control
set num_threads=1
tran 20p 152.0n
let half = v(vdd)[0]/2
let n = length(time)
let above = v(h) gt half
let edges = mean(abs(above[1,n-1] - above[0,n-2]))*(n-1)
let above = v(cko) gt half
let cko_edges = mean(abs(above[1,n-1] - above[0,n-2]))*(n-1)/2
let expected = 149
let lost_or_doubled = abs(edges - expected)
echo "edges = $&edges"
echo "expected = $&expected"
echo "lost_or_doubled = $&lost_or_doubled"
echo "cko_edges = $&cko_edges"
.endc
.end
