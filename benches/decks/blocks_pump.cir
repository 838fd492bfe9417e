* blocks_pump.cir   Pump current of every code, UP and DN, over vctrl
* ----------------------------------------------------------------------

* Each pump has one switch on and drives a follower held at the swept
* vctrl, whose source current is the pump current.

.include "header.spice"
.include "cells.spice"

* Every level needs gmin stepping, so Newton's first try from the
* previous level is skipped: at tt the currents agreed within 1e-12 with
* a quarter less CPU.
.options noopiter

* ----------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------

VDD vdd 0 {vdd}
VSS vss 0 0
VSWEEP sweep 0 0.8
XBIAS vdd vmid ibias ipwfd vbnring vdd vss pb_bias
XPWFD ipwfd ipwfd vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* ----------------------------------------------------------------------
* One pump a code and switch
* ----------------------------------------------------------------------

* One pb_bias feeds the first pump and the others take copies of its
* current, because sixteen bias start-up circuits cost minutes of gmin
* stepping at ff.

VBIAS ibias ibiasup0 0
XCPup0 vdd vss vss vdd vss vss vss ibiasup0 vcup0 vdd vss pb_cp
VSENSEup0 vcup0 followup0 0
EFOLLOWup0 followup0 0 sweep 0 1
FBIASdn0 0 ibiasdn0 VBIAS 1
XCPdn0 vss vdd vdd vss vss vss vss ibiasdn0 vcdn0 vdd vss pb_cp
VSENSEdn0 vcdn0 followdn0 0
EFOLLOWdn0 followdn0 0 sweep 0 1

FBIASup1 0 ibiasup1 VBIAS 1
XCPup1 vdd vss vss vdd vdd vss vss ibiasup1 vcup1 vdd vss pb_cp
VSENSEup1 vcup1 followup1 0
EFOLLOWup1 followup1 0 sweep 0 1
FBIASdn1 0 ibiasdn1 VBIAS 1
XCPdn1 vss vdd vdd vss vdd vss vss ibiasdn1 vcdn1 vdd vss pb_cp
VSENSEdn1 vcdn1 followdn1 0
EFOLLOWdn1 followdn1 0 sweep 0 1

FBIASup2 0 ibiasup2 VBIAS 1
XCPup2 vdd vss vss vdd vss vdd vss ibiasup2 vcup2 vdd vss pb_cp
VSENSEup2 vcup2 followup2 0
EFOLLOWup2 followup2 0 sweep 0 1
FBIASdn2 0 ibiasdn2 VBIAS 1
XCPdn2 vss vdd vdd vss vss vdd vss ibiasdn2 vcdn2 vdd vss pb_cp
VSENSEdn2 vcdn2 followdn2 0
EFOLLOWdn2 followdn2 0 sweep 0 1

FBIASup3 0 ibiasup3 VBIAS 1
XCPup3 vdd vss vss vdd vdd vdd vss ibiasup3 vcup3 vdd vss pb_cp
VSENSEup3 vcup3 followup3 0
EFOLLOWup3 followup3 0 sweep 0 1
FBIASdn3 0 ibiasdn3 VBIAS 1
XCPdn3 vss vdd vdd vss vdd vdd vss ibiasdn3 vcdn3 vdd vss pb_cp
VSENSEdn3 vcdn3 followdn3 0
EFOLLOWdn3 followdn3 0 sweep 0 1

FBIASup4 0 ibiasup4 VBIAS 1
XCPup4 vdd vss vss vdd vss vss vdd ibiasup4 vcup4 vdd vss pb_cp
VSENSEup4 vcup4 followup4 0
EFOLLOWup4 followup4 0 sweep 0 1
FBIASdn4 0 ibiasdn4 VBIAS 1
XCPdn4 vss vdd vdd vss vss vss vdd ibiasdn4 vcdn4 vdd vss pb_cp
VSENSEdn4 vcdn4 followdn4 0
EFOLLOWdn4 followdn4 0 sweep 0 1

FBIASup5 0 ibiasup5 VBIAS 1
XCPup5 vdd vss vss vdd vdd vss vdd ibiasup5 vcup5 vdd vss pb_cp
VSENSEup5 vcup5 followup5 0
EFOLLOWup5 followup5 0 sweep 0 1
FBIASdn5 0 ibiasdn5 VBIAS 1
XCPdn5 vss vdd vdd vss vdd vss vdd ibiasdn5 vcdn5 vdd vss pb_cp
VSENSEdn5 vcdn5 followdn5 0
EFOLLOWdn5 followdn5 0 sweep 0 1

FBIASup6 0 ibiasup6 VBIAS 1
XCPup6 vdd vss vss vdd vss vdd vdd ibiasup6 vcup6 vdd vss pb_cp
VSENSEup6 vcup6 followup6 0
EFOLLOWup6 followup6 0 sweep 0 1
FBIASdn6 0 ibiasdn6 VBIAS 1
XCPdn6 vss vdd vdd vss vss vdd vdd ibiasdn6 vcdn6 vdd vss pb_cp
VSENSEdn6 vcdn6 followdn6 0
EFOLLOWdn6 followdn6 0 sweep 0 1

FBIASup7 0 ibiasup7 VBIAS 1
XCPup7 vdd vss vss vdd vdd vdd vdd ibiasup7 vcup7 vdd vss pb_cp
VSENSEup7 vcup7 followup7 0
EFOLLOWup7 followup7 0 sweep 0 1
FBIASdn7 0 ibiasdn7 VBIAS 1
XCPdn7 vss vdd vdd vss vdd vdd vdd ibiasdn7 vcdn7 vdd vss pb_cp
VSENSEdn7 vcdn7 followdn7 0
EFOLLOWdn7 followdn7 0 sweep 0 1

.dc VSWEEP 0.4 1.588 0.475
.end
