.subckt vref_startup VDD VDDL VSS PG NG POR READY

* ZERO-CURRENT SENSE
XMLD X VSS VDD VDD sg13_hv_pmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ always-on load, about 0.45 uA at tt
XMSN X NG VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ outruns the load once NG passes about 0.6 V

* INJECTION
XMST PG X VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pulls the mirror gate low while X is high

* POR BUFFER
XMP1 XB X VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, X loads only gates
XMN1 XB X VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, X loads only gates
XMP2 POR XB VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the PRE gates of eight level shifters
XMN2 POR XB VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the PRE gates of eight level shifters

* READY IN THE VDDL DOMAIN
* READY follows the running node XB, not the inverse of POR, so it also
* falls when VDD collapses under a live VDDL.
XMP3 READYB XB VDDL VDDL sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ hv gate takes the 3.3 V swing of XB
XMN3 READYB XB VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, drives one lv inverter
XMP4 READY READYB VDDL VDDL sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1.2 V stage restores the edge
XMN4 READY READYB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, READY drives one logic buffer
.ends vref_startup
