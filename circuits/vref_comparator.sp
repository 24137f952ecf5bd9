.subckt vref_comparator VDD VDDL VSS PG INP INN CLK EN OUT

* ENABLE AND CLOCK INVERTERS
XMENP ENB EN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; drives one switch gate
XMENN ENB EN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; drives one switch gate
XMCKP CLKB CLK VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; drives the latch tail and four reset gates
XMCKN CLKB CLK VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; drives the latch tail and four reset gates
C6 CLKB VSS 5f   ; wire load

* PREAMPLIFIER BIAS
XMSW TS ENB VDD VDD sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; a few mV drop at 7 uA
XMT1 TAIL PG TS VDD sg13_hv_pmos w=30u l=4.7u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u   ; copy of the core mirror device, one branch current
XMT2 TAIL PG TS VDD sg13_hv_pmos w=30u l=4.7u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u   ; copy of the core mirror device, one branch current

* PREAMPLIFIER PAIR AND CASCODES
XM1 DP INP TAIL TAIL sg13_hv_pmos w=120u l=1u ng=1 as=40.8p ad=40.8p ps=240.68u pd=240.68u   ; 120 um2 for 0.6 mV pair sigma, W/L 120 keeps it in weak inversion
XM2 DN INN TAIL TAIL sg13_hv_pmos w=120u l=1u ng=1 as=40.8p ad=40.8p ps=240.68u pd=240.68u   ; 120 um2 for 0.6 mV pair sigma, W/L 120 keeps it in weak inversion
C7 INP VSS 5f   ; wire load
C8 INN VSS 5f   ; wire load

* The cascode gates sit at VSS and their wells at their sources. This holds DP and DN
* near 1 V, below the 0.85 V input plus the pair threshold, while the outputs stay below 0.75 V.
XMC1 AP VSS DP DP sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; its VSG sets the pair drains, near 1 V at tt and low enough for the pair at fast_hot
XMC2 AN VSS DN DN sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; its VSG sets the pair drains, near 1 V at tt and low enough for the pair at fast_hot

* PREAMPLIFIER LOADS
XR1 AP VSS VSS rhigh w=1u l=70u b=0   ; 104 kOhm, 0.36 V drop and a gain of 7 at tt, low enough for the cascodes at ff with wcs resistors
XR2 AN VSS VSS rhigh w=1u l=70u b=0   ; 104 kOhm, 0.36 V drop and a gain of 7 at tt, low enough for the cascodes at ff with wcs resistors

* The MIM capacitors absorb the charge that the latch pair draws when its tail rises.
* Without them the cascodes leave saturation and VREF is kicked by 8 to 10 mV.
XC1 AP VSS cap_cmim w=23u l=23u   ; 0.8 pF, output step below 0.2 V
XC2 AN VSS cap_cmim w=23u l=23u   ; 0.8 pF, output step below 0.2 V
C1 AP VSS 5f   ; wire load
C2 AN VSS 5f   ; wire load

* STRONGARM LATCH
XML0 LT CLKB VDD VDD sg13_hv_pmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; starved tail keeps the pair at low overdrive for a lower offset
XML1 LP AP LT LT sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u   ; 32 um2, 1.1 mV pair sigma ahead of the preamp gain
XML2 LN AN LT LT sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u   ; 32 um2, 1.1 mV pair sigma ahead of the preamp gain
XML3 XP XN LP VDD sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; 8 um2, regeneration offset
XML4 XN XP LN VDD sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; 8 um2, regeneration offset
XML5 XP XN VSS VSS sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; 6 um2, regeneration offset
XML6 XN XP VSS VSS sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; 6 um2, regeneration offset
XMR1 LP CLKB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, reset has 1 us
XMR2 LN CLKB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, reset has 1 us
XMR3 XP CLKB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, reset has 1 us
XMR4 XN CLKB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, reset has 1 us
C3 XP VSS 3f   ; wire load
C4 XN VSS 3f   ; wire load

* SR LATCH
XMS1 Q XN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, static logic
XMS2 Q QB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, static logic
XMS3 QS XN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; series pair, wider
XMS4 Q QB QS VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; series pair, wider
XMS5 QB XP VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, static logic
XMS6 QB Q VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, static logic
XMS7 QBS XP VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; series pair, wider
XMS8 QB Q QBS VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; series pair, wider

* DOWN-SHIFT TO VDDL
XMD1 OUTB Q VDDL VDDL sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; thick gate takes the 3.3 V swing, wide for 1.08 V drive
XMD2 OUTB Q VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; thick gate takes the 3.3 V swing
XMD3 OUT OUTB VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; restores the edge for one cell input
XMD4 OUT OUTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; restores the edge for one cell input
C5 OUT VSS 5f   ; wire load

.ends vref_comparator
