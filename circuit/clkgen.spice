* two-phase non-overlapping clock generator with early phases

* inverter, 0.34 um of diffusion beside each finger
.subckt clkgen_inv a y vdd vss wn=0.5u wp=1u lenn=0.13u lenp=0.13u nf=1
xmn y a vss vss sg13_lv_nmos w={wn} l={lenn} ng={nf} as={0.34u*wn*(nf+1)/(2*nf)} ad={0.34u*wn*(nf+1)/(2*nf)} ps={(nf+1)*(wn/nf+0.34u)} pd={(nf+1)*(wn/nf+0.34u)}
xmp y a vdd vdd sg13_lv_pmos w={wp} l={lenp} ng={nf} as={0.34u*wp*(nf+1)/(2*nf)} ad={0.34u*wp*(nf+1)/(2*nf)} ps={(nf+1)*(wp/nf+0.34u)} pd={(nf+1)*(wp/nf+0.34u)}
.ends clkgen_inv

.subckt clkgen_nand2 a b y vdd vss wn=1u wp=1u
xmna y a mid vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={0.34u*wn} ad={0.34u*wn} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={0.34u*wn} ad={0.34u*wn} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={0.34u*wp} ad={0.34u*wp} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={0.34u*wp} ad={0.34u*wp} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends clkgen_nand2

.subckt clkgen_nor2 a b y vdd vss wn=0.5u wp=2u
xmna y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={0.34u*wn} ad={0.34u*wn} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmnb y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={0.34u*wn} ad={0.34u*wn} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmpa mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={0.34u*wp} ad={0.34u*wp} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmpb y b mid vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={0.34u*wp} ad={0.34u*wp} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends clkgen_nor2

* Long-channel pair, used for its delay. The delay moves by under 10 % from ss cold to ff hot
* because the lower mobility when hot offsets the larger overdrive.
.subckt clkgen_delay a y vdd vss len=3u
xi1 a m vdd vss clkgen_inv wn=0.5u wp=1u lenn={len} lenp={len}
xi2 m y vdd vss clkgen_inv wn=0.5u wp=1u lenn={len} lenp={len}
.ends clkgen_delay

* one phase, enabled by req once the other phase's late line and complement are off
.subckt clkgen_phase req other otherb p pb pe peb vdd vss

* other phase off
xsb otherb ob vdd vss clkgen_inv wn=0.3u wp=1.5u       $ trips high, so otherb must be nearly at vdd
xoff other ob off vdd vss clkgen_nor2 wn=0.5u wp=2u    $ series pmos trips low, so other must be nearly at vss
xdl off enable vdd vss clkgen_delay len=3.5u           $ 5 ns of non-overlap at every corner
xreq req enable n vdd vss clkgen_nand2 wn=1u wp=1u

* early phase
xe1 n x vdd vss clkgen_inv wn=1u wp=2u                 $ drives one driver and the late path
xe2 x xb vdd vss clkgen_inv wn=1u wp=2u
xde xb pe vdd vss clkgen_inv wn=1.2u wp=2.4u nf=2      $ 1.1 ns edges into 170 um of gate at ss
xdeb x peb vdd vss clkgen_inv wn=1.2u wp=2.4u nf=2

* late phase, rises with the early one and falls a delay after it
xdll x xd vdd vss clkgen_delay len=2.5u                $ 4 ns from pe falling to p falling
xlate x xd yb vdd vss clkgen_nor2 wn=1u wp=4u          $ pmos doubled for the series stack
xl1 yb y vdd vss clkgen_inv wn=1u wp=2u
xdl1 yb p vdd vss clkgen_inv wn=1.2u wp=2.4u nf=2      $ same drive as the early phase
xdlb y pb vdd vss clkgen_inv wn=1.2u wp=2.4u nf=2
.ends clkgen_phase

.subckt clkgen clk rst_n pd p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vdd vss

* clock input, held with ckb low in power-down
xin1 clk halt ckb vdd vss clkgen_nor2 wn=0.74u wp=2.24u  $ clk on the outer pmos, so that it toggles no node while halt is high
xin2 ckb ck vdd vss clkgen_inv wn=1u wp=2u

* power-down
* pd stops both requests at once, and halt then holds the clock input (ck high, ckb low), so that
* nothing behind xin1 toggles in power-down. halt falls as pdb rises. stop1 is cleared once ck has
* fallen, and stop2 only once stop1 is clear and ck has risen again, so a fall of ck that merely
* ends the hold never starts phase 2. The first phase after pd falls therefore starts on a clock
* edge and is whole.
xpd pd pdb vdd vss clkgen_inv wn=0.5u wp=1u             $ five gate inputs of load
xckd ck ckd vdd vss clkgen_inv wn=0.5u wp=1u            $ one gate input, and one delay behind ck
xs1 pdb ckd sb1 vdd vss clkgen_nand2 wn=0.5u wp=0.5u    $ latches need no drive, and small devices leak least in power-down
xq1 sb1 stop1 run1 vdd vss clkgen_nand2 wn=0.5u wp=0.5u
xqb1 pdb run1 stop1 vdd vss clkgen_nand2 wn=0.5u wp=0.5u
xs2 run1 ck sb2 vdd vss clkgen_nand2 wn=0.5u wp=0.5u
xq2 sb2 stop2 run2 vdd vss clkgen_nand2 wn=0.5u wp=0.5u
xqb2 pdb run2 stop2 vdd vss clkgen_nand2 wn=0.5u wp=0.5u
xhalt pdb run1 halt vdd vss clkgen_nor2 wn=0.5u wp=1u

* phase 1 on clk high, phase 2 on clk low
xg1 stop1 ckb req1 vdd vss clkgen_nor2 wn=1u wp=4u      $ drives a track to its phase block as xin2 did, pmos doubled for the series stack
xg2 stop2 ck req2 vdd vss clkgen_nor2 wn=1u wp=4u
xph1 req1 p2 p2b p1 p1b p1e p1eb vdd vss clkgen_phase
xph2 req2 p1 p1b p2 p2b p2e p2eb vdd vss clkgen_phase

* reset buffers, rst held high in power-down
xr1 rst_n pdb rn1 vdd vss clkgen_nand2 wn=1u wp=1u      $ nmos doubled for the series pair, so rst falls as fast as before
xr3 rn1 rn2 vdd vss clkgen_inv wn=0.5u wp=1u
xr2 rn2 rst vdd vss clkgen_inv wn=1u wp=2u             $ four reset gates of 4 um
xr4 rn1 rstb vdd vss clkgen_inv wn=1u wp=2u

.ends clkgen
