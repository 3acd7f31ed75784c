"""Writes benches/bit_clock.sp: python3 benches/bit_clock_deck.py > benches/bit_clock.sp"""

# Gray code step c switches unit c of rx_delay, which sits on nodes n(2m-1) and n(2m). Each step is
# taken on the falling clock edge's passage through the sensed node, then held back by a fixed
# delay, so that the unit's gate, behind the decode, moves after that edge has passed the unit and
# before the next rising edge reaches it. The table was laid out from the node and decode delays
# at slow and fast, and the post script checks every code's edges against the gate switch times.
SENSED = {
    1: (0, 50), 2: (0, 100), 3: (1, 100), 4: (2, 200), 5: (3, 150), 6: (4, 100), 7: (4, 150),
    8: (7, 200), 9: (7, 150), 10: (8, 150), 11: (9, 150), 12: (11, 100), 13: (11, 150),
    14: (12, 100), 15: (12, 200), 16: (16, 100), 17: (0, 50), 18: (0, 150), 19: (1, 150),
    20: (4, 50), 21: (4, 100), 22: (4, 150), 23: (5, 150), 24: (7, 200), 25: (7, 200),
    26: (8, 150), 27: (9, 150), 28: (10, 200), 29: (11, 150), 30: (11, 200), 31: (13, 100),
}
CODES = 32
FIRST_ARM_NS = 2.6      # code 0 is measured on the third clock cycle, clear of the operating point
ARM_PS = 700            # from one step to the arming of the next, the same falling edge one cycle on
WRAP_ARM_PS = 300       # step 17 goes back to the front of the line and waits for a later edge
STOP_NS = 39.0        # code 31's last edges at slow and 0 C end about 1 ns before


def gray(code):
    return code ^ (code >> 1)


def toggled_bit(code):
    return (gray(code) ^ gray(code - 1)).bit_length() - 1


def gate_nodes(unit):
    """The unit's NMOS and PMOS switch gates inside rx_delay."""
    if unit == 16:
        return "g4", "xline.g4b"
    return f"xline.t{unit}", f"xline.t{unit}b"


def stepper():
    lines = ["* CODE STEPPER",
             "* XSPICE flip-flops read the line's inner nodes through bridges, which load nothing, and",
             "* step the Gray code one unit a clock cycle. Each bit drives its pin through 1 kohm with 30 ps",
             "* edges, as the held code register does in the slice.",
             ".model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)",
             ".model drive dac_bridge(out_low=0 out_high={vdd} t_rise=30e-12 t_fall=30e-12)",
             ".model flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)",
             ".model flip d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
             ".model parity d_xor(rise_delay=1e-12 fall_delay=1e-12)",
             ".model copy d_buffer(rise_delay=1e-12 fall_delay=1e-12)",
             ".model arm d_buffer(rise_delay={0}p fall_delay={0}p)".format(ARM_PS),
             ".model wrap_arm d_buffer(rise_delay={0}p fall_delay={0}p)".format(WRAP_ARM_PS)]
    holds = sorted({hold for _, hold in SENSED.values()})
    for hold in holds:
        lines.append(f".model hold{hold} d_buffer(rise_delay={hold}p fall_delay={hold}p)")
    lines.append(f"Vstart start_level 0 pwl(0 0 {FIRST_ARM_NS}n 0 {FIRST_ARM_NS + 0.01:.2f}n {{vdd}})")
    lines.append("Astart [start_level] [arm1] sense")
    for step in range(1, CODES):
        node, hold = SENSED[step]
        if node % 2 == 0:
            lines.append(f"Asense{step} [xline.n{node}] [edge{step}] sense")
        else:
            # the falling clock edge passes odd nodes falling
            lines.append(f"Asense{step} [xline.n{node}] [edge{step}b] sense")
            lines.append(f"Aflip{step} edge{step}b edge{step} flip")
        lines.append(f"Aflop{step} arm{step} edge{step} null null fired{step} null flop")
        lines.append(f"Ahold{step} fired{step} step{step} hold{hold}")
        if step < CODES - 1:
            model = "wrap_arm" if step == 16 else "arm"
            lines.append(f"Aarm{step + 1} fired{step} arm{step + 1} {model}")
    for bit in range(5):
        steps = [step for step in range(1, CODES) if toggled_bit(step) == bit]
        if len(steps) == 1:
            lines.append(f"Agray{bit} step{steps[0]} gray{bit} copy")
        else:
            lines.append(f"Agray{bit} [{' '.join(f'step{step}' for step in steps)}] gray{bit} parity")
    lines.append("Adrive [gray0 gray1 gray2 gray3 gray4] [gs0 gs1 gs2 gs3 gs4] drive")
    for bit in range(5):
        lines.append(f"Rg{bit} gs{bit} g{bit} 1k")
    return lines


def saved():
    nodes = ["v(ck)", "v(cko)", "v(ckob)", "v(xeven.ckb)", "v(xodd.ckb)", "v(k1)"]
    nodes += [f"v(xline.n{node})" for node in range(17)]
    for unit in range(1, CODES):
        nodes += [f"v({gate})" for gate in gate_nodes(unit)]
    return nodes


DECK = """Bit clocking, spine input to both slicers' sampling instants and the demux's capture edges at every code
* Written by benches/bit_clock_deck.py, which holds the code stepper's table.
.include spice/clk_spine.sp
.include spice/rx_delay.sp

* SUPPLIES
Vdd vdd 0 {{vdd}}

* CLOCK
* 1 GHz with 40 ps edges behind 50 ohm into the spine and its other 32 line inputs
Vck ck_source 0 pulse(0 {{vdd}} 0.1n 40p 40p 460p 1n)
Rck ck_source in 50
Xspine in ck vdd 0 clk_spine

* LINE
* One line clocks both slicers, the even one on cks and the odd one on ckbs, and the demux's clock
* inputs. A bit's two lines are this cell, each loaded by a slicer on the output that clocks it, and
* each slicer is trained on its own curve, so one line a sample gives both slicers' curves at half
* the cost of two.
Xline ck g0 g1 g2 g3 g4 cko ckob cks ckbs vdd 0 rx_delay

* SLICER CLOCK INPUTS
* Each slicer's clock inverter and the gates that its ckb drives, device for device as in rx_slicer,
* with its wire estimates. The bench reads clock edges alone, and against whole slicers this moved
* the sampling instants by under 3 ps at slow and took a sixth off the run.
.subckt slicer_clock clk vdd vss
XMI1 ckb clk vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2
XMI2 ckb clk vss vss sg13_lv_nmos w=6u l=0.13u ng=1
XMT vdd ckb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
XMR1 vss ckb vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMR2 vss ckb vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMR3 vss ckb vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMR4 vss ckb vss vss sg13_lv_nmos w=3u l=0.13u ng=1
Cwire_clk clk vss 2f
Cwire_ckb ckb vss 3f
.ends slicer_clock
Xeven cks vdd 0 slicer_clock
Xodd ckbs vdd 0 slicer_clock

* DEMUX CLOCK
* The demux's local clock pair, device for device as in rx_demux, and the gates of the clock pins of
* its ten latches and first divider on each phase, with its wire estimates.
XMPK1 k1 ckob vdd vdd sg13_lv_pmos w=3u l=0.13u
XMNK1 k1 ckob 0 0 sg13_lv_nmos w=1.5u l=0.13u
XMPK2 k1b cko vdd vdd sg13_lv_pmos w=3u l=0.13u
XMNK2 k1b cko 0 0 sg13_lv_nmos w=1.5u l=0.13u
XMLK1 vdd k1 vdd vdd sg13_lv_pmos w=25u l=0.13u ng=5
XMLK2 0 k1 0 0 sg13_lv_nmos w=12.8u l=0.13u ng=4
XMLK3 vdd k1b vdd vdd sg13_lv_pmos w=25u l=0.13u ng=5
XMLK4 0 k1b 0 0 sg13_lv_nmos w=12.8u l=0.13u ng=4
Cwire_k1 k1 0 20f
Cwire_k1b k1b 0 20f

{stepper}

.control
set num_threads=1
tran 10p {stop}n 0 10p
set wr_singlescale
set wr_vecnames
wrdata waves.txt {saved}
let vsupply = v(vdd)[0]
echo "vdd $&vsupply" > settings.txt
.endc
.end
"""


def main():
    print(DECK.format(stepper="\n".join(stepper()), stop=STOP_NS, saved=" ".join(saved())), end="")


if __name__ == "__main__":
    main()
