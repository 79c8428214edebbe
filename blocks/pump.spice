* Slarix charge pump

.subckt pump vdd vss up upb dn dnb vctrl ibias en

* PMOS unit, 5 uA at gm/ID 10.5 (tt, gm/ID table), 20 um2 for matching, Vdsat 0.19 V at ss_hot
* against 0.38 V of headroom at vctrl 1.3 V
.param wpunit=10 lpunit=2
* NMOS unit, 5 uA at gm/ID 10.8 (tt, own sweep, the table stops at L 2), 20 um2 for matching
.param wnunit=5 lnunit=4
* steering switches, minimum length, 30 mV drop at 100 uA and vctrl 1.3 V (ss_hot)
.param wswitchp=4 wswitchn=1.5 lswitch=0.15

* enable inverter
Xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
Xenn enb en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}

* input diode, four units for the 20 uA bias
Xdiode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 W={wpunit} L={lpunit} nf=1 m=4 mult=4 ad={wpunit*0.29} as={wpunit*0.29} pd={2*(wpunit+0.29)} ps={2*(wpunit+0.29)}

* NMOS bias, one unit
Xnfeed nbias ibias vdd vdd sky130_fd_pr__pfet_01v8 W={wpunit} L={lpunit} nf=1 ad={wpunit*0.29} as={wpunit*0.29} pd={2*(wpunit+0.29)} ps={2*(wpunit+0.29)}
Xndiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 W={wnunit} L={lnunit} nf=1 ad={wnunit*0.29} as={wnunit*0.29} pd={2*(wnunit+0.29)} ps={2*(wnunit+0.29)}

* cascode biases, weak diodes that leave 0.15 to 0.3 V across each folding source
Xpcfeed pcas nbias vss vss sky130_fd_pr__nfet_01v8 W={wnunit} L={lnunit} nf=1 ad={wnunit*0.29} as={wnunit*0.29} pd={2*(wnunit+0.29)} ps={2*(wnunit+0.29)}
Xpcdiode pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
Xncfeed ncas ibias vdd vdd sky130_fd_pr__pfet_01v8 W={wpunit} L={lpunit} nf=1 ad={wpunit*0.29} as={wpunit*0.29} pd={2*(wpunit+0.29)} ps={2*(wpunit+0.29)}
Xncdiode ncas ncas vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}

* up source and its steering pair, 9 units for 45 uA, set with the loop filter for the crossover
Xupsource upsource ibias vdd vdd sky130_fd_pr__pfet_01v8 W={wpunit} L={lpunit} nf=1 m=9 mult=9 ad={wpunit*0.29} as={wpunit*0.29} pd={2*(wpunit+0.29)} ps={2*(wpunit+0.29)}
Xupout vctrl upout upsource vdd sky130_fd_pr__pfet_01v8 W={wswitchp} L={lswitch} nf=1 m=5 mult=5 ad={wswitchp*0.29} as={wswitchp*0.29} pd={2*(wswitchp+0.29)} ps={2*(wswitchp+0.29)}
Xupsteer steer upsteer upsource vdd sky130_fd_pr__pfet_01v8 W={wswitchp} L={lswitch} nf=1 m=5 mult=5 ad={wswitchp*0.29} as={wswitchp*0.29} pd={2*(wswitchp+0.29)} ps={2*(wswitchp+0.29)}

* down sink and its steering pair, 9 units
Xdnsink dnsink ngate vss vss sky130_fd_pr__nfet_01v8 W={wnunit} L={lnunit} nf=1 m=9 mult=9 ad={wnunit*0.29} as={wnunit*0.29} pd={2*(wnunit+0.29)} ps={2*(wnunit+0.29)}
Xdnout vctrl dnout dnsink vss sky130_fd_pr__nfet_01v8 W={wswitchn} L={lswitch} nf=1 m=5 mult=5 ad={wswitchn*0.29} as={wswitchn*0.29} pd={2*(wswitchn+0.29)} ps={2*(wswitchn+0.29)}
Xdnsteer steer dnsteer dnsink vss sky130_fd_pr__nfet_01v8 W={wswitchn} L={lswitch} nf=1 m=5 mult=5 ad={wswitchn*0.29} as={wswitchn*0.29} pd={2*(wswitchn+0.29)} ps={2*(wswitchn+0.29)}

* The detector's active-low outputs lead its active-high ones. Each output switch is driven
* from the leading signal, so both pairs break before make only at the end of a pulse and
* their switching errors cancel when up and dn overlap in lock. While en is low both pairs
* steer into the steering node, and the bias and both amplifiers stay settled.

* up drive, two stages from each input
Xupcopyp upcopy upb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xupcopyn upcopy upb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
Xupoutpa upout upcopy vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xupoutpb upout en vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xupoutna upout upcopy upoutstack vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xupoutnb upoutstack en vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xupbcopyp upbcopy up vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xupbcopyn upbcopy up vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
Xupsteerpa upsteerstack enb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
Xupsteerpb upsteer upbcopy upsteerstack vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
Xupsteerna upsteer upbcopy vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xupsteernb upsteer enb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}

* down drive, one stage from each input
Xdnoutpa dnoutstack enb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xdnoutpb dnout dnb dnoutstack vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xdnoutna dnout dnb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
Xdnoutnb dnout enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
Xdnsteerpa dnsteer dn vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xdnsteerpb dnsteer en vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xdnsteerna dnsteer dn dnsteerstack vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xdnsteernb dnsteerstack en vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}

* replica branch, a copy of the pump with its switches held on, full size for matching
Xrepsource repsource ibias vdd vdd sky130_fd_pr__pfet_01v8 W={wpunit} L={lpunit} nf=1 m=9 mult=9 ad={wpunit*0.29} as={wpunit*0.29} pd={2*(wpunit+0.29)} ps={2*(wpunit+0.29)}
Xrepup replica vss repsource vdd sky130_fd_pr__pfet_01v8 W={wswitchp} L={lswitch} nf=1 m=5 mult=5 ad={wswitchp*0.29} as={wswitchp*0.29} pd={2*(wswitchp+0.29)} ps={2*(wswitchp+0.29)}
Xrepdn replica vdd repsink vss sky130_fd_pr__nfet_01v8 W={wswitchn} L={lswitch} nf=1 m=5 mult=5 ad={wswitchn*0.29} as={wswitchn*0.29} pd={2*(wswitchn+0.29)} ps={2*(wswitchn+0.29)}
Xrepsink repsink ngate vss vss sky130_fd_pr__nfet_01v8 W={wnunit} L={lnunit} nf=1 m=9 mult=9 ad={wnunit*0.29} as={wnunit*0.29} pd={2*(wnunit+0.29)} ps={2*(wnunit+0.29)}

* Set the sink gate so that the replica node sits at vctrl. The replica then carries equal
* up and down currents at the pump's own drain voltages, which matches the pump over vctrl.
Xmatch vdd vss replica vctrl ngate ibias nbias pcas ncas pump_amplifier

* Miller compensation across the replica sink, 0.5 pF, with a nulling resistor. A 100 mV step
* of vctrl settles to 2 mV within 40 ns at tt, ss_hot and ff_cold, a 0.85 V step within 140 ns.
Xcompensation ngate compensation sky130_fd_pr__cap_mim_m3_1 W=16 L=16 m=1
Xnulling compensation replica vss sky130_fd_pr__res_high_po W=0.35 L=12

* Hold the steering node with three amplifiers in parallel. A single one lets the node sag
* while only one current is steered out, which costs 6 % of the charge of a 1 ns lead.
Xsteer vdd vss vctrl steer steer ibias nbias pcas ncas pump_amplifier m=3
Xsteercap steer vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=1

* estimated wire loads
cw_enb enb vss 2f
cw_ibias ibias vss 5f
cw_nbias nbias vss 3f
cw_pcas pcas vss 3f
cw_ncas ncas vss 3f
cw_upsource upsource vss 3f
cw_dnsink dnsink vss 3f
cw_upcopy upcopy vss 1f
cw_upbcopy upbcopy vss 1f
cw_upout upout vss 3f
cw_upsteer upsteer vss 3f
cw_dnout dnout vss 2f
cw_dnsteer dnsteer vss 2f
cw_upoutstack upoutstack vss 1f
cw_upsteerstack upsteerstack vss 1f
cw_dnoutstack dnoutstack vss 1f
cw_dnsteerstack dnsteerstack vss 1f
cw_steer steer vss 3f
cw_ngate ngate vss 3f
cw_repsource repsource vss 1f
cw_repsink repsink vss 1f
cw_replica replica vss 2f
cw_compensation compensation vss 1f

* rail-to-rail folded-cascode amplifier, output rises with inp
.subckt pump_amplifier vdd vss inp inn out pbias nbias pcas ncas

* Run both input pairs in weak inversion (gm/ID 17 and 23 at tt) so that their input ranges
* overlap at mid supply. The pfet threshold near 1 V leaves no overlap in moderate inversion.
Xtailp tailp pbias vdd vdd sky130_fd_pr__pfet_01v8 W={wpunit} L={lpunit} nf=1 ad={wpunit*0.29} as={wpunit*0.29} pd={2*(wpunit+0.29)} ps={2*(wpunit+0.29)}
Xinp1 foldn1 inp tailp tailp sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=1 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}
Xinp2 foldn2 inn tailp tailp sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=1 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}
Xtailn tailn nbias vss vss sky130_fd_pr__nfet_01v8 W={wnunit} L={lnunit} nf=1 ad={wnunit*0.29} as={wnunit*0.29} pd={2*(wnunit+0.29)} ps={2*(wnunit+0.29)}
Xinn1 foldp1 inp tailn vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)}
Xinn2 foldp2 inn tailn vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)}

* folding sources, two units each, and their cascodes at gm/ID 14
Xtop1 foldp1 pbias vdd vdd sky130_fd_pr__pfet_01v8 W={wpunit} L={lpunit} nf=1 m=2 mult=2 ad={wpunit*0.29} as={wpunit*0.29} pd={2*(wpunit+0.29)} ps={2*(wpunit+0.29)}
Xtop2 foldp2 pbias vdd vdd sky130_fd_pr__pfet_01v8 W={wpunit} L={lpunit} nf=1 m=2 mult=2 ad={wpunit*0.29} as={wpunit*0.29} pd={2*(wpunit+0.29)} ps={2*(wpunit+0.29)}
Xcasp1 mirror pcas foldp1 vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=1 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}
Xcasp2 out pcas foldp2 vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=1 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}

* low-voltage cascode mirror, two NMOS units each
Xcasn1 mirror ncas foldn1 vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)}
Xcasn2 out ncas foldn2 vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)}
Xbot1 foldn1 mirror vss vss sky130_fd_pr__nfet_01v8 W={wnunit} L={lnunit} nf=1 m=2 mult=2 ad={wnunit*0.29} as={wnunit*0.29} pd={2*(wnunit+0.29)} ps={2*(wnunit+0.29)}
Xbot2 foldn2 mirror vss vss sky130_fd_pr__nfet_01v8 W={wnunit} L={lnunit} nf=1 m=2 mult=2 ad={wnunit*0.29} as={wnunit*0.29} pd={2*(wnunit+0.29)} ps={2*(wnunit+0.29)}

* estimated wire loads
cw_tailp tailp vss 2f
cw_tailn tailn vss 2f
cw_foldp1 foldp1 vss 2f
cw_foldp2 foldp2 vss 2f
cw_foldn1 foldn1 vss 2f
cw_foldn2 foldn2 vss 2f
cw_mirror mirror vss 2f
.ends pump_amplifier

.ends pump
