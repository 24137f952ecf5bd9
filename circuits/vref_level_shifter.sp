.subckt vref_level_shifter VDD VDDL VSS SET CLR PRE Q QB

* LATCH
XMP1 NQ NQB VDD VDD sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, so a 1.08 V input overpowers it with 0.2 V to spare
XMP2 NQB NQ VDD VDD sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches XMP1

* INPUT PULL-DOWNS
XMC1 NQ VDDL XC VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide, because its gate gets only VDDL (1.08 V at slow_cold)
XMN1 XC CLR VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ thin oxide, small beside the cascode
XMC2 NQB VDDL XS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches XMC1
XMN2 XS SET VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches XMN1

* PRESET
XMR NQ PRE VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ full 3.3 V gate, beats XMP1 while VDD ramps

* OUTPUT BUFFERS
XMPQ Q NQB VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 64 switch gates in about 3 ns
XMNQ Q NQB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 64 switch gates in about 3 ns
XMPQB QB NQ VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches XMPQ
XMNQB QB NQ VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches XMNQ

.ends vref_level_shifter
