* Programmable TSPC divider

* static inverter
.subckt divider_inv a y vdd vss wn=0.5 wp=1
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  $ width set per instance from the FO4 rows of the delay tables
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  $ Wp 2 Wn as in the delay tables
.ends divider_inv

* static two-input NAND
.subckt divider_nand2 a b y vdd vss
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}  $ stacked pair, 0.84 for a pull-down near one inverter Wn 0.5
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}  $ stacked pair, as above
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  $ parallel pull-up, select and reset paths only
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  $ parallel pull-up
cw_mid mid vss 0.5f
.ends divider_nand2

* static two-input NOR
.subckt divider_nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}  $ parallel pull-down, minimum for a static select path
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}  $ parallel pull-down
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}  $ stacked pull-up, twice an inverter Wp
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}  $ stacked pull-up
cw_mid mid vss 0.5f
.ends divider_nor2

* static AND-OR-invert, y = not(a1 b1 + a2 b2)
.subckt divider_aoi22 a1 b1 a2 b2 y vdd vss
xna1 y a1 m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}  $ stacked pair, select decode only
xnb1 m1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}  $ stacked pair
xna2 y a2 m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}  $ stacked pair
xnb2 m2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}  $ stacked pair
xpa1 top a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}  $ two-high pull-up, twice an inverter Wp
xpb1 top b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}  $ two-high pull-up
xpa2 y a2 top vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}  $ two-high pull-up
xpb2 y b2 top vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}  $ two-high pull-up
cw_m1 m1 vss 0.5f
cw_m2 m2 vss 0.5f
cw_top top vss 0.5f
.ends divider_aoi22

* transmission gate
.subckt divider_tgate a y on onb vdd vss
xn a on y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}  $ tap pass gate, about 60 ps into three TSPC inputs at tt
xp a onb y vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  $ passes the high level
.ends divider_tgate

* static latch, transparent while le is high
.subckt divider_latch d le leb q qb vdd vss
xin d m le leb vdd vss divider_tgate
xfront m qb vdd vss divider_inv wn=0.5 wp=1
xback qb q vdd vss divider_inv wn=0.5 wp=1
xhold_n m leb q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}  $ minimum, feedback only
xhold_p m le q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}  $ minimum, feedback only
cw_m m vss 1f
cw_qb qb vss 1f
.ends divider_latch

* TSPC input stage, inverter
* The clock device sits next to x. Placed at the supply end, it let the charged
* stack share onto x when the input fell in the high half of the clock, and the
* flip-flop then took the new value one cycle early.
.subckt divider_tspc_inv d x ck vdd vss
xpck x ck top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  $ TSPC row of the delay tables, 98 ps at tt and 133 ps at ss_hot with Wn 1, so half width still closes 1.1 GHz
xpd top d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  $ as the clock device
xnd x d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}  $ half of the table row, the input inverter is not on the clock path
cw_top top vss 0.5f
cw_x x vss 0.5f
.ends divider_tspc_inv

* TSPC input stage, two-input NOR
.subckt divider_tspc_nor2 a b x ck vdd vss
xpck x ck top vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}  $ three-high pull-up, 1.5 so it rises inside half a 1.1 GHz cycle at ss_hot
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}  $ three-high pull-up
xpb top b mid vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}  $ three-high pull-up
xna x a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}  $ single pull-down
xnb x b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}  $ single pull-down
cw_top top vss 0.5f
cw_mid mid vss 0.5f
cw_x x vss 0.5f
.ends divider_tspc_nor2

* TSPC input stage, two-input NAND
.subckt divider_tspc_nand2 a b x ck vdd vss
xpck x ck top vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}  $ two-high pull-up, 1.5 so x rises inside half a 2 GHz cycle at tt
xpa top a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  $ parallel pull-up, as the inverter stage
xpb top b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  $ parallel pull-up
xna x a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  $ two-high pull-down, twice the inverter stage Wn
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  $ two-high pull-down
cw_top top vss 0.5f
cw_mid mid vss 0.5f
cw_x x vss 0.5f
.ends divider_tspc_nand2

* TSPC input stage, three-input NAND
.subckt divider_tspc_nand3 a b c x ck vdd vss
xpck x ck top vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}  $ two-high pull-up, as the two-input stage
xpa top a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  $ parallel pull-up
xpb top b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  $ parallel pull-up
xpc top c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  $ parallel pull-up
xna x a mid1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}  $ three-high pull-down, three times the inverter stage Wn
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}  $ three-high pull-down
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}  $ three-high pull-down, slow started flag at the foot
cw_top top vss 0.5f
cw_mid1 mid1 vss 0.5f
cw_mid2 mid2 vss 0.5f
cw_x x vss 0.5f
.ends divider_tspc_nand3

* TSPC input stage, x = not(a (b + c))
.subckt divider_tspc_oai21 a b c x ck vdd vss
xpck x ck top vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}  $ three-high pull-up through b and c, as the NOR stage
xpa top a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  $ two-high path, as the inverter stage
xpb mid b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}  $ three-high path
xpc top c mid vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}  $ three-high path
xna x a low vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  $ two-high pull-down, as the NAND stage
xnb low b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  $ two-high pull-down
xnc low c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  $ two-high pull-down
cw_top top vss 0.5f
cw_mid mid vss 0.5f
cw_low low vss 0.5f
cw_x x vss 0.5f
.ends divider_tspc_oai21

* TSPC input stage, x = not(a + b c)
.subckt divider_tspc_aoi21 a b c x ck vdd vss
xpck x ck top vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}  $ three-high pull-up, as the NOR stage
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}  $ three-high pull-up
xpb top b mid vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}  $ three-high pull-up
xpc top c mid vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}  $ three-high pull-up
xna x a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}  $ single pull-down, as the NOR stage
xnb x b low vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  $ two-high pull-down, as the NAND stage
xnc low c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  $ two-high pull-down
cw_top top vss 0.5f
cw_mid mid vss 0.5f
cw_low low vss 0.5f
cw_x x vss 0.5f
.ends divider_tspc_aoi21

* TSPC output stages, no reset
.subckt divider_tspc_out x ck s sb vdd vss
xpre y ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  $ precharge, TSPC row of the delay tables
xeval y x foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  $ evaluate, TSPC row of the delay tables
xfoot foot ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  $ clocked foot, TSPC row of the delay tables
xup s y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  $ output pull-up, TSPC row of the delay tables
xdnck s ck low vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  $ clocked output pull-down, TSPC row of the delay tables
xdny low y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  $ output pull-down, TSPC row of the delay tables
xout s sb vdd vss divider_inv wn=0.5 wp=1
cw_y y vss 0.5f
cw_foot foot vss 0.5f
cw_low low vss 0.5f
cw_s s vss 0.5f
.ends divider_tspc_out

* TSPC output stages, s held high while en is low
.subckt divider_tspc_out_high x ck en s sb vdd vss
xpre y ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  $ precharge, TSPC row of the delay tables
xeval y x foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  $ evaluate, TSPC row of the delay tables
xfoot foot ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  $ clocked foot, TSPC row of the delay tables
xup s y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  $ output pull-up, TSPC row of the delay tables
xset s en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}  $ holds the state high in reset, minimum as it never races the clock
xdnck s ck low1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}  $ three-high pull-down, 1.5 to keep the table clock to output
xdny low1 y low2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}  $ three-high pull-down
xdnen low2 en vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}  $ opens the pull-down in reset, three-high
xout s sb vdd vss divider_inv wn=0.5 wp=1
cw_y y vss 0.5f
cw_foot foot vss 0.5f
cw_low1 low1 vss 0.5f
cw_low2 low2 vss 0.5f
cw_s s vss 0.5f
.ends divider_tspc_out_high

* Every stage sits on one clock at the input rate. The ratio is a Johnson ring
* whose feedback taps are chosen by the latched select, so the fast loop holds
* only a pass gate, an inverter and a NAND merged into the first flip-flop.
* A chain of 2/3 cells was set aside because its state at the terminal count
* depends on the ratio, so a start from reset could not give a first cycle of
* exactly N without a reset value for every ratio.

.subckt divider vdd vss clk sel0 sel1 sel2 en cnt_sel divclk cntclk

* buffer the clock
xck1 clk ckb vdd vss divider_inv wn=0.7 wp=1.4  $ light load on the phase buffer's tap
xck2 ckb ck vdd vss divider_inv wn=2.5 wp=5  $ about 90 fF of TSPC clock gates, near fan-out four from the first stage

* start on a falling clock edge
* Reset is released in the low half of the clock, so no TSPC output stage is
* evaluating when its hold transistors let go.
xen_master en ck ckb en_mid en_midb vdd vss divider_latch
xen_slave en_mid ckb ck en_seen en_seenb vdd vss divider_latch
xreset_gate en en_seen reset vdd vss divider_nand2
xreset_drive reset run vdd vss divider_inv wn=1.5 wp=3  $ eleven hold gates, release well inside half a cycle

* feedback flip-flop, ring stage 1
xfront1 tap_a_bar tap_b_bar x1 ck vdd vss divider_tspc_nand2
xback1 x1 ck run state1 q1 vdd vss divider_tspc_out_high

* ring stages 2 to 8
* A plain Johnson ring keeps any state that it is put in, so one flipped stage would leave
* extra output edges in every cycle for good. Stage 3 therefore goes high only while stages 1
* and 2 are both high, and stage 5 goes low only while stages 4 and 1 are both low. Every
* legal state obeys both rules, so the count is unchanged, and from any other state the ring
* reaches its legal cycle within 13 input cycles at every ratio.
xfront2 q1 x2 ck vdd vss divider_tspc_inv
xback2 x2 ck run state2 q2 vdd vss divider_tspc_out_high
xfront3 q2 q3 q1 x3 ck vdd vss divider_tspc_oai21
xback3 x3 ck run state3 q3 vdd vss divider_tspc_out_high
xfront4 q3 x4 ck vdd vss divider_tspc_inv
xback4 x4 ck run state4 q4 vdd vss divider_tspc_out_high
xfront5 q4 q5 q1 x5 ck vdd vss divider_tspc_aoi21
xback5 x5 ck run state5 q5 vdd vss divider_tspc_out_high
xfront6 q5 x6 ck vdd vss divider_tspc_inv
xback6 x6 ck run state6 q6 vdd vss divider_tspc_out_high
xfront7 q6 x7 ck vdd vss divider_tspc_inv
xback7 x7 ck run state7 q7 vdd vss divider_tspc_out_high
xfront8 q7 x8 ck vdd vss divider_tspc_inv
xback8 x8 ck run state8 q8 vdd vss divider_tspc_out_high

* started flag
* Stage 8 first goes high after edge 8 of the first ring cycle, when the
* feedback is low for every ratio and stays low past edge 10. The flag then
* holds the output low through the first ring cycle, which puts the first
* output edge N cycles after start.
xfront_started started q8 x_started ck vdd vss divider_tspc_nor2
xback_started x_started ck run s_started started vdd vss divider_tspc_out_high

* output flip-flop, a copy of ring stage 1 gated by the started flag
xfront_out tap_a_bar tap_b_bar started x_out ck vdd vss divider_tspc_nand3
xback_out x_out ck run s_out out_q vdd vss divider_tspc_out_high
xout_buffer out_q out_qb vdd vss divider_inv wn=0.5 wp=1
xout_drive out_qb divclk vdd vss divider_inv wn=1 wp=2  $ reference buffer input, counter clock multiplexer and wire

* select latch
* The latch opens for the third input cycle of each output cycle and all
* through reset. Taps 5 to 8 are all low then for every ratio, so a new
* select cannot corrupt the ring and governs the cycle already running.
xq4_bar q4 q4b vdd vss divider_inv wn=0.5 wp=1
xwindow q3 q4b windowb vdd vss divider_nand2
xopen run windowb latch_open vdd vss divider_nand2
xopen_bar latch_open latch_openb vdd vss divider_inv wn=0.5 wp=1
xsel0 sel0 latch_open latch_openb sel0_held sel0_heldb vdd vss divider_latch
xsel1 sel1 latch_open latch_openb sel1_held sel1_heldb vdd vss divider_latch
xsel2 sel2 latch_open latch_openb sel2_held sel2_heldb vdd vss divider_latch

* tap decode
* Tap b is 5 + sel/2 and tap a is tap b + sel0, so an even ratio feeds back
* one tap twice and an odd ratio two neighbours.
xb0 sel2_held sel1_held b0 vdd vss divider_nor2
xb1 sel2_held sel1_heldb b1 vdd vss divider_nor2
xb2 sel2_heldb sel1_held b2 vdd vss divider_nor2
xb3 sel2_heldb sel1_heldb b3 vdd vss divider_nor2
xb0_bar b0 b0b vdd vss divider_inv wn=0.5 wp=1
xb1_bar b1 b1b vdd vss divider_inv wn=0.5 wp=1
xb2_bar b2 b2b vdd vss divider_inv wn=0.5 wp=1
xb3_bar b3 b3b vdd vss divider_inv wn=0.5 wp=1
xa0 b0 sel0_heldb vss vss a0b vdd vss divider_aoi22
xa1 b1 sel0_heldb b0 sel0_held a1b vdd vss divider_aoi22
xa2 b2 sel0_heldb b1 sel0_held a2b vdd vss divider_aoi22
xa3 b3 vdd b2 sel0_held a3b vdd vss divider_aoi22
xa0_bar a0b a0 vdd vss divider_inv wn=0.5 wp=1
xa1_bar a1b a1 vdd vss divider_inv wn=0.5 wp=1
xa2_bar a2b a2 vdd vss divider_inv wn=0.5 wp=1
xa3_bar a3b a3 vdd vss divider_inv wn=0.5 wp=1

* tap multiplexers
xta5 q5 tap_a a0 a0b vdd vss divider_tgate
xta6 q6 tap_a a1 a1b vdd vss divider_tgate
xta7 q7 tap_a a2 a2b vdd vss divider_tgate
xta8 q8 tap_a a3 a3b vdd vss divider_tgate
xtb5 q5 tap_b b0 b0b vdd vss divider_tgate
xtb6 q6 tap_b b1 b1b vdd vss divider_tgate
xtb7 q7 tap_b b2 b2b vdd vss divider_tgate
xtb8 q8 tap_b b3 b3b vdd vss divider_tgate

* buffer the taps
* The pass gates drive only these inverters, so an even ratio, which puts one
* stage on both taps, does not load that stage with two flip-flop inputs.
xtap_a_buffer tap_a tap_a_bar vdd vss divider_inv wn=1 wp=2  $ two NAND stages of TSPC inputs
xtap_b_buffer tap_b tap_b_bar vdd vss divider_inv wn=1 wp=2  $ two NAND stages of TSPC inputs

* monitor prescaler, three toggle stages
xmon_front1 mon_d1 mon_x1 ck vdd vss divider_tspc_inv
xmon_back1 mon_x1 ck mon_s1 mon1 vdd vss divider_tspc_out
xmon_fb1 mon1 mon_d1 vdd vss divider_inv wn=0.5 wp=1
xmon_front2 mon_d2 mon_x2 mon1 vdd vss divider_tspc_inv
xmon_back2 mon_x2 mon1 mon_s2 mon2 vdd vss divider_tspc_out
xmon_fb2 mon2 mon_d2 vdd vss divider_inv wn=0.5 wp=1
xmon_front3 mon_d3 mon_x3 mon2 vdd vss divider_tspc_inv
xmon_back3 mon_x3 mon2 mon_s3 monclk vdd vss divider_tspc_out
xmon_fb3 monclk mon_d3 vdd vss divider_inv wn=0.5 wp=1

* counter clock select
xcount_mux divclk monclk cnt_sel vss vss vdd vdd cntclk sky130_fd_sc_hd__mux2_1

* estimated wire loads
cw_ckb ckb vss 2f
cw_ck ck vss 15f
cw_en_mid en_mid vss 1f
cw_en_seen en_seen vss 1f
cw_reset reset vss 5f
cw_run run vss 8f
cw_q1 q1 vss 1f
cw_q2 q2 vss 1f
cw_q3 q3 vss 2f
cw_q4 q4 vss 2f
cw_q5 q5 vss 2f
cw_q6 q6 vss 2f
cw_q7 q7 vss 2f
cw_q8 q8 vss 2f
cw_tap_a tap_a vss 3f
cw_tap_b tap_b vss 3f
cw_started started vss 1f
cw_tap_a_bar tap_a_bar vss 2f
cw_tap_b_bar tap_b_bar vss 2f
cw_out_q out_q vss 1f
cw_out_qb out_qb vss 1f
cw_divclk divclk vss 3f
cw_q4b q4b vss 1f
cw_windowb windowb vss 1f
cw_latch_open latch_open vss 2f
cw_latch_openb latch_openb vss 2f
cw_sel0_held sel0_held vss 2f
cw_sel0_heldb sel0_heldb vss 2f
cw_sel1_held sel1_held vss 1f
cw_sel1_heldb sel1_heldb vss 1f
cw_sel2_held sel2_held vss 1f
cw_sel2_heldb sel2_heldb vss 1f
cw_b0b b0b vss 2f
cw_b1b b1b vss 2f
cw_b2b b2b vss 2f
cw_b3b b3b vss 2f
cw_b0 b0 vss 1f
cw_b1 b1 vss 1f
cw_b2 b2 vss 1f
cw_b3 b3 vss 1f
cw_a0b a0b vss 1f
cw_a1b a1b vss 1f
cw_a2b a2b vss 1f
cw_a3b a3b vss 1f
cw_a0 a0 vss 1f
cw_a1 a1 vss 1f
cw_a2 a2 vss 1f
cw_a3 a3 vss 1f
cw_mon_d1 mon_d1 vss 1f
cw_mon1 mon1 vss 2f
cw_mon_d2 mon_d2 vss 1f
cw_mon2 mon2 vss 2f
cw_mon_d3 mon_d3 vss 1f
cw_monclk monclk vss 2f

.ends divider
