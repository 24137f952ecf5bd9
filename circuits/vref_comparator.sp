.subckt vref_comparator VDD VDDL VSS PG INP INN CLK EN CAL CALB
+ OFS0 OFS1 OFS2 OFS3 OFS4 OFS5 OFS6 OFSB0 OFSB1 OFSB2 OFSB3 OFSB4 OFSB5 OFSB6 OUT

* ENABLE AND CLOCK INVERTERS
XMENP ENB EN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; drives one switch gate
XMENN ENB EN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; drives one switch gate
XMCKP CLKB CLK VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; drives the latch tail and four reset gates
XMCKN CLKB CLK VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; drives the latch tail and four reset gates
C6 CLKB VSS 5f   ; wire load

* PREAMPLIFIER BIAS
XMSW TS ENB VDD VDD sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; a few mV drop at 7 uA
XMT1 TAIL PG TS VDD sg13_hv_pmos w=30u l=4.7u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u   ; copy of the core mirror device, one branch current

* CALIBRATION INPUT SWITCH
* CAL opens the VTEST path and ties the INP-side gate to INN.
XMCS GP CALB INP VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; a few kOhm into the pair's gate settles in nanoseconds
XMCT GP CAL INN VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, its channel charge lands on VTAP when CAL opens
C7 INP VSS 5f   ; wire load
C8 INN VSS 5f   ; wire load
C9 GP VSS 5f   ; wire load

* PREAMPLIFIER PAIR, DEGENERATION AND CASCODES
XM1 DP GP SP SP sg13_hv_pmos w=120u l=1u ng=1 as=40.8p ad=40.8p ps=240.68u pd=240.68u   ; 120 um2 for 0.6 mV pair sigma, W/L 120 keeps it in weak inversion
XM2 DN INN SN SN sg13_hv_pmos w=120u l=1u ng=1 as=40.8p ad=40.8p ps=240.68u pd=240.68u   ; 120 um2 for 0.6 mV pair sigma, W/L 120 keeps it in weak inversion
XRS1 TAIL SP VSS rhigh w=2u l=4.6u b=0   ; 3.2 kOhm, the trim's current into SP or SN moves the balance by I Rs
XRS2 TAIL SN VSS rhigh w=2u l=4.6u b=0   ; 3.2 kOhm, the trim's current into SP or SN moves the balance by I Rs

* OFFSET TRIM
* 128 units of one branch current over 128, mirrored from PG on the enabled
* supply. Bit k steers 2^k units into SN when OFSk is high, else into SP.
* The balance moves by (I(SP) - I(SN)) Rs, one code by I Rs / 64.
XMO0 XO0 PG TS VDD sg13_hv_pmos w=0.6u l=12u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u   ; one unit
XMO1 XO1 PG TS VDD sg13_hv_pmos w=1.2u l=12u ng=2 as=0.41p ad=0.41p ps=3.08u pd=3.08u   ; two unit fingers
XMO2 XO2 PG TS VDD sg13_hv_pmos w=2.4u l=12u ng=4 as=0.82p ad=0.82p ps=5.48u pd=5.48u   ; four unit fingers
XMO3 XO3 PG TS VDD sg13_hv_pmos w=4.8u l=12u ng=8 as=1.63p ad=1.63p ps=10.28u pd=10.28u   ; eight unit fingers
XMO4 XO4 PG TS VDD sg13_hv_pmos w=9.6u l=12u ng=16 as=3.26p ad=3.26p ps=19.88u pd=19.88u   ; 16 unit fingers
XMO5 XO5 PG TS VDD sg13_hv_pmos w=19.2u l=12u ng=32 as=6.53p ad=6.53p ps=39.08u pd=39.08u   ; 32 unit fingers
XMO6 XO6 PG TS VDD sg13_hv_pmos w=38.4u l=12u ng=64 as=13.06p ad=13.06p ps=77.48u pd=77.48u   ; 64 unit fingers
XMP0 SP OFS0 XO0 VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, carries at most half a branch current
XMN0 SN OFSB0 XO0 VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, carries at most half a branch current
XMP1 SP OFS1 XO1 VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum
XMN1 SN OFSB1 XO1 VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum
XMP2 SP OFS2 XO2 VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum
XMN2 SN OFSB2 XO2 VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum
XMP3 SP OFS3 XO3 VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum
XMN3 SN OFSB3 XO3 VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum
XMP4 SP OFS4 XO4 VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum
XMN4 SN OFSB4 XO4 VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum
XMP5 SP OFS5 XO5 VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum
XMN5 SN OFSB5 XO5 VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum
XMP6 SP OFS6 XO6 VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum
XMN6 SN OFSB6 XO6 VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum

* CENTRING UNIT
* One more unit feeds SP while CAL is high, so code 64 adds no offset during
* the calibration. The calibration ends with the threshold between zero and
* one step above it, on the side of the lower code. When CAL falls the unit
* is dumped to VSS, not into SN, which lowers the threshold by Iu Rs, half a
* step, and centres the residual on zero.
XMOF XOF PG TS VDD sg13_hv_pmos w=0.6u l=12u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u   ; unit, W/L of the core mirror device over 128
XMFP SP CALB XOF VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, as the bit switches
XMFD VSS CAL XOF VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, holds XOF near one VSG above VSS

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
* The tail node is emptied in reset too. Left floating it decays through the
* pair for as long as the clock stays low, and the latch's offset follows its
* starting voltage, so the calibration's 1 us reset nulled another offset
* than the search's 3 us reset leaves.
XMR5 LT CLKB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, reset has 1 us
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
