Setup time of the demux's capture flop, a slicer output into the first latch on k1
.include spice/cmos_latch.sp

* SUPPLIES
Vdd vdd 0 {vdd}

* CLOCK
* k1 and k1b as in the demux: its clock inverters from the even line's outputs, here 1 GHz sources
* behind 50 ohm with 40 ps edges, each driving 20 fF of wire and the gates of the clock pins of the
* demux's other nine latches and first divider on that phase
Vck cks 0 pulse(0 {vdd} 1n 40p 40p 460p 1n)
Vckb ckbs 0 pulse({vdd} 0 1n 40p 40p 460p 1n)
Rck cks ck 50
Rckb ckbs ckb 50
XMPK1 k1 ckb vdd vdd sg13_lv_pmos w=3u l=0.13u
XMNK1 k1 ckb 0 0 sg13_lv_nmos w=1.5u l=0.13u
XMPK2 k1b ck vdd vdd sg13_lv_pmos w=3u l=0.13u
XMNK2 k1b ck 0 0 sg13_lv_nmos w=1.5u l=0.13u
XMLK1 vdd k1 vdd vdd sg13_lv_pmos w=20.7u l=0.13u ng=4
XMLK2 0 k1 0 0 sg13_lv_nmos w=10.5u l=0.13u ng=3
XMLK3 vdd k1b vdd vdd sg13_lv_pmos w=20.7u l=0.13u ng=4
XMLK4 0 k1b 0 0 sg13_lv_nmos w=10.5u l=0.13u ng=3
Cwire_k1 k1 0 20f
Cwire_k1b k1b 0 20f

* DATA
* The slicer's output driver, 2u/1u, behind its own 1u/0.5u stage and 6 fF of wire, steps once at
* tdata. The flop takes it on the rising edge of k1 near 2 ns.
.param tdata=1.6n
.param from=0
.param to={vdd}
Vd ds 0 pwl(0 {from} {tdata} {from} {tdata+40p} {to})
Rd ds d0 200
XMPS d1 d0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNS d1 d0 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMPQ d d1 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMNQ d d1 0 0 sg13_lv_nmos w=1u l=0.13u
Cwire_d d 0 6f

* CAPTURE FLOP
* the even capture flop, master open while k1 is low
XE1m d k1b k1 e1_m vdd 0 cmos_latch
XE1s e1_m k1 k1b ea vdd 0 cmos_latch

.control
set num_threads=1
op
let full_now = v(vdd)
let half_now = full_now/2
set full = "$&full_now"
set half = "$&half_now"

* The data step moves 10 ps at a time from 0.4 ns ahead of the clock edge towards it. The setup
* time is the shortest lead, data crossing to clock crossing, at which the flop still takes the new
* level, the worse of a rising and a falling step. Each analysis has its own plot, so the walk's
* state is carried in variables.
set setup = -1
set missing = 0
* 1 for a rising step, 0 for a falling one
foreach rising 1 0
  if $rising = 1
    alterparam from = 0
    alterparam to = $full
  else
    alterparam from = $full
    alterparam to = 0
  end
  set taking = 1
  set lead_ok = -1
  set step = 0
  while $taking > 0
    let tdata = 1.55e-9 + $step*10e-12
    alterparam tdata = $&tdata
    reset
    tran 5p 2.45n
    let tclk = -1
    let tdat = -1
    let level = -1
    meas tran tclk when v(k1)=$half rise=1 from=1.7n
    meas tran tdat when v(d)=$half cross=1 from=1.1n
    meas tran level find v(ea) at=2.4n
    let measured = (tclk gt 0) and (tdat gt 0) and (level gt -0.5)
    if measured
      if $rising = 1
        let took = level gt $half
      else
        let took = level lt $half
      end
      if took
        let lead = (tclk - tdat)*1e12
        set lead_ok = "$&lead"
      else
        set taking = 0
      end
    else
      let count = $missing + 1
      set missing = "$&count"
      set taking = 0
    end
    let next = $step + 1
    set step = "$&next"
    if $step > 45
      set taking = 0
    end
  end
  * a flop that never took the step has no setup to give
  if $lead_ok < 0
    let count = $missing + 1
    set missing = "$&count"
  end
  if $lead_ok > $setup
    set setup = $lead_ok
  end
end
echo "setup_ps = $setup"
echo "missing = $missing"
.endc
.end
