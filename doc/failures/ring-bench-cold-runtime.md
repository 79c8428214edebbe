# Ring bench ran past its CPU budget at ff_cold

The first sign-off run of the ring bench took 460 s of CPU at tt and 428 s at ss_hot, but 927 s at ff_cold, against 480 s a corner. At -40 C every point cost about three times a tt point. The 15 ps step cap binds below about 1.3 GHz, and the PDK's short nfet needs more Newton iterations at that temperature, most of all while the ring starts from its operating point. Doubling a point's length at ff_cold raised its CPU by 60 %, so about 40 % went to the operating point and the start.

Plain ngspice runs of the three points of band 5 at ff_cold with the corner's models, 34 s of CPU as the bench stood, measured the choices. Gear integration took 35 s, a reltol of 3e-3 33 s and a 25 ps cap 62 s. With abstol at 100 pA and vntol at 10 uV the band took 26 s, with frequencies within 0.01 % of the bench's, and on top of that a 20 ps cap took 41 s and a start with all eight nodes set in the ring's own phase pattern 27 s. The bench now loosens abstol and vntol and keeps the 15 ps cap.
