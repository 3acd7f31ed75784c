.subckt tx_driver din dinb park pad vddtx vdd vss

* PARK COMPLEMENT
* static signal, minimum size
XMPK parkb park vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMNK parkb park vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* SEGMENT A PULL-UP GATE, UPA = DIN OR PARK
* nor with a 6u PMOS stack, the same drive as the nand of segment B
XMPA1 pa1 park vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
XMPA2 ua0 din pa1 vdd sg13_lv_pmos w=6u l=0.13u ng=1
XMNA1 ua0 din vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMNA2 ua0 park vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
* taper of about 4 a stage into the 450u pull-up gate
XMPA3 ua1 ua0 vdd vdd sg13_lv_pmos w=9u l=0.13u ng=1
XMNA3 ua1 ua0 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=1
XMPA4 ua2 ua1 vdd vdd sg13_lv_pmos w=36u l=0.13u ng=3
XMNA4 ua2 ua1 vss vss sg13_lv_nmos w=18u l=0.13u ng=2
XMPA5 upa ua2 vdd vdd sg13_lv_pmos w=144u l=0.13u ng=14
XMNA5 upa ua2 vss vss sg13_lv_nmos w=72u l=0.13u ng=7

* SEGMENT A PULL-DOWN GATE, DNA = DINB AND PARKB
* nand with a 2u NMOS stack
XMPA6 da0 dinb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMPA7 da0 parkb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMNA6 da0 dinb na1 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMNA7 na1 parkb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* The pull-down gate is a seventh of the pull-up's, so this chain is kept small and slow to turn
* the pull-down off no earlier than the pull-up turns on.
XMPA8 da1 da0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNA8 da1 da0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPA9 da2 da1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMNA9 da2 da1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPA10 dna da2 vdd vdd sg13_lv_pmos w=10.5u l=0.13u ng=1
XMNA10 dna da2 vss vss sg13_lv_nmos w=5.25u l=0.13u ng=1

* SEGMENT B PULL-UP GATE, UPB = DIN AND PARKB
XMPB1 ub0 din vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMPB2 ub0 parkb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMNB1 ub0 din nb1 vss sg13_lv_nmos w=3u l=0.13u ng=1
XMNB2 nb1 parkb vss vss sg13_lv_nmos w=3u l=0.13u ng=1
* same chain as segment A
XMPB3 ub1 ub0 vdd vdd sg13_lv_pmos w=9u l=0.13u ng=1
XMNB3 ub1 ub0 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=1
XMPB4 ub2 ub1 vdd vdd sg13_lv_pmos w=36u l=0.13u ng=3
XMNB4 ub2 ub1 vss vss sg13_lv_nmos w=18u l=0.13u ng=2
XMPB5 upb ub2 vdd vdd sg13_lv_pmos w=144u l=0.13u ng=14
XMNB5 upb ub2 vss vss sg13_lv_nmos w=72u l=0.13u ng=7

* SEGMENT B PULL-DOWN GATE, DNB = DINB OR PARK
* nor with a 4u PMOS stack
XMPB6 pb1 park vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMPB7 db0 dinb pb1 vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMNB6 db0 dinb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMNB7 db0 park vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* same chain as segment A
XMPB8 db1 db0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNB8 db1 db0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPB9 db2 db1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMNB9 db2 db1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPB10 dnb db2 vdd vdd sg13_lv_pmos w=10.5u l=0.13u ng=1
XMNB10 dnb db2 vss vss sg13_lv_nmos w=5.25u l=0.13u ng=1

* OUTPUT SEGMENTS
* Each branch is about 9 ohm of NMOS and 90 ohm of rppd. The resistor carries most of the
* 100 ohm because the NMOS varies about twice as much over the corners.
* The pull-up has only about 0.6 V of gate drive near the high level, with body effect, so it
* weakens when cold while the pull-down, with the full supply on its gate, weakens when hot.
* Both are kept wide (450u at 0.2u, 66u) so that neither drift moves the high and low
* resistances more than 5 % apart at the temperature crossings.
* rppd 6u by 1.80u and 1.81u: about 90 ohm with the heads, the pull-up's trimmed to balance at typical
XMUA vddtx upa sa vss sg13_lv_nmos w=450u l=0.2u ng=28
XRUA sa pad vss rppd w=6u l=1.81u
XMDA sda dna vss vss sg13_lv_nmos w=66u l=0.13u ng=6
XRDA sda pad vss rppd w=6u l=1.80u
XMUB vddtx upb sb vss sg13_lv_nmos w=450u l=0.2u ng=28
XRUB sb pad vss rppd w=6u l=1.81u
XMDB sdb dnb vss vss sg13_lv_nmos w=66u l=0.13u ng=6
XRDB sdb pad vss rppd w=6u l=1.80u

* WIRE ESTIMATES
* 0.2 fF/um on lower metal: pad bus 60 um, pull-up gates 50 um, pull-down gates 25 um,
* segment nodes 15 um
Cwire_pad pad vss 12f
Cwire_upa upa vss 10f
Cwire_upb upb vss 10f
Cwire_dna dna vss 5f
Cwire_dnb dnb vss 5f
Cwire_sa sa vss 3f
Cwire_sb sb vss 3f
Cwire_sda sda vss 3f
Cwire_sdb sdb vss 3f
.ends tx_driver
