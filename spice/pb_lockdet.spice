* ----------------------------------------------------------------------
* pb_lockdet.spice   Lock window samplers on the PFD outputs
* ----------------------------------------------------------------------

.subckt pb_lockdet ref fb up dn en slip vdd vss

* ----------------------------------------------------------------------
* Replicas of the PFD reset path
* ----------------------------------------------------------------------

* Each replica is the PFD's own flop, hold gate, a21oi and delay pair,
* resetting itself, so its Q falls when UP or DN would fall at zero error.
XHOLD  vss      en                 vss vss vdd vdd  hold      sky130_fd_sc_hd__nand2b_1

XRUPFF ref      vdd    rup_rst_n   vss vss vdd vdd  rup_q     sky130_fd_sc_hd__dfrtp_1
XRUPC  rup_q    vdd    hold        vss vss vdd vdd  rup_clr_n sky130_fd_sc_hd__a21oi_1
XRUPD1 rup_clr_n                   vss vss vdd vdd  rup_clr   sky130_fd_sc_hd__inv_1
XRUPD2 rup_clr                     vss vss vdd vdd  rup_rst_n sky130_fd_sc_hd__inv_2

XRDNFF fb       vdd    rdn_rst_n   vss vss vdd vdd  rdn_q     sky130_fd_sc_hd__dfrtp_1
XRDNC  rdn_q    vdd    hold        vss vss vdd vdd  rdn_clr_n sky130_fd_sc_hd__a21oi_1
XRDND1 rdn_clr_n                   vss vss vdd vdd  rdn_clr   sky130_fd_sc_hd__inv_1
XRDND2 rdn_clr                     vss vss vdd vdd  rdn_rst_n sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------
* Window cells
* ----------------------------------------------------------------------

* An inverter and three clkdlybuf4s50 set the window, about 0.9 ns at tt.
* Their delay moves by about 1.7 between ff and ss, inside the 3 that the
* window allows.
XWUP0  rup_q                       vss vss vdd vdd  wup0      sky130_fd_sc_hd__inv_1
XWUP1  wup0                        vss vss vdd vdd  wup1      sky130_fd_sc_hd__clkdlybuf4s50_1
XWUP2  wup1                        vss vss vdd vdd  wup2      sky130_fd_sc_hd__clkdlybuf4s50_1
XWUP3  wup2                        vss vss vdd vdd  sample_up sky130_fd_sc_hd__clkdlybuf4s50_1

XWDN0  rdn_q                       vss vss vdd vdd  wdn0      sky130_fd_sc_hd__inv_1
XWDN1  wdn0                        vss vss vdd vdd  wdn1      sky130_fd_sc_hd__clkdlybuf4s50_1
XWDN2  wdn1                        vss vss vdd vdd  wdn2      sky130_fd_sc_hd__clkdlybuf4s50_1
XWDN3  wdn2                        vss vss vdd vdd  sample_dn sky130_fd_sc_hd__clkdlybuf4s50_1

* ----------------------------------------------------------------------
* Samplers
* ----------------------------------------------------------------------

* UP still high at its sample means FB late by more than the window, DN
* still high means FB early. Each holds its decision for one cycle.
XSUP   sample_up up     en         vss vss vdd vdd  late      sky130_fd_sc_hd__dfrtp_1
XSDN   sample_dn dn     en         vss vss vdd vdd  early     sky130_fd_sc_hd__dfrtp_1
XSLIP  late      early             vss vss vdd vdd  slip      sky130_fd_sc_hd__or2_1

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------

CW_hold       hold       vss  2f    $ 5 um
CW_rup_q      rup_q      vss  3f    $ 10 um, as the PFD's up_q
CW_rup_clr_n  rup_clr_n  vss  1.6f  $ 3 um
CW_rup_clr    rup_clr    vss  1.6f  $ 3 um
CW_rup_rst_n  rup_rst_n  vss  4f    $ 15 um, as the PFD's rst_n
CW_rdn_q      rdn_q      vss  3f    $ 10 um
CW_rdn_clr_n  rdn_clr_n  vss  1.6f  $ 3 um
CW_rdn_clr    rdn_clr    vss  1.6f  $ 3 um
CW_rdn_rst_n  rdn_rst_n  vss  4f    $ 15 um
CW_wup0       wup0       vss  1.6f  $ 3 um
CW_wup1       wup1       vss  1.6f  $ 3 um
CW_wup2       wup2       vss  1.6f  $ 3 um
CW_sample_up  sample_up  vss  2f    $ 5 um
CW_wdn0       wdn0       vss  1.6f  $ 3 um
CW_wdn1       wdn1       vss  1.6f  $ 3 um
CW_wdn2       wdn2       vss  1.6f  $ 3 um
CW_sample_dn  sample_dn  vss  2f    $ 5 um
CW_late       late       vss  1.6f  $ 3 um
CW_early      early      vss  1.6f  $ 3 um
CW_slip       slip       vss  5f    $ 20 um to the logic

.ends pb_lockdet
