Pentaband behavioural loop, 100 MHz reference to 800 MHz
* ----------------------------------------------------------------------
* loop_behavioural.sp   Closed loop on behavioural blocks and pb_lpf
* ----------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/pb_lpf.spice
.include behavioural.spice

* ----------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------

.param vsupply = 1.8
.param fref    = 100e6
.param ndiv    = 8
.param ncycles = 400
.param f0      = 800e6
.param v0      = 0.846
.param kv      = 300e6
.param voffset = 0.05
.param terror  = 1n
.param tstage  = 30p
.param tedge   = 40p

* The first REFCLK edge is placed terror ahead of the first FB edge. The
* oscillator starts a quarter cycle before a ph0 edge, and FB follows the
* fourth edge through the input bridge, three stages and half its ramp.
.param fstart = {f0 + kv * voffset}
.param tfb    = {3.25 / fstart + 1p + 3 * (tstage + 1p) + tedge / 2}
.param tdelay = {tfb - terror - 100p}
.param tring  = {1 / (ndiv * fref)}

.csparam fref    = {fref}
.csparam ncycles = {ncycles}
.csparam vhalf   = {vsupply / 2}

* ----------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------

VDD    vdd    0  {vsupply}
VSS    vss    0  0
VMID   vmid   0  {0.47 * vsupply}
VICP0  icp0   0  0
VICP1  icp1   0  {vsupply}
VICP2  icp2   0  0

* ----------------------------------------------------------------------
* REFCLK
* ----------------------------------------------------------------------

VREF   refclk 0  pulse(0 {vsupply} {tdelay} 200p 200p {0.5 / fref - 200p} {1 / fref})
RREF   refclk ref 50

* ----------------------------------------------------------------------
* Loop
* ----------------------------------------------------------------------

XPFD   ref fb vdd vss up upb dn dnb vdd vss                          bhv_pfd
XCP    up upb dn dnb icp0 icp1 icp2 ibias_cp vctrl vdd vss           bhv_cp
XLPF   vctrl vss vmid vdd vss                                        pb_lpf
XRING  vctrl vdd vdd vdd vdd vss
+      ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss div4                  bhv_ring f0={f0} v0={v0} kv={kv}
XDIV   ph0 vss fb vdd vss                                            bhv_div8 tstage={tstage} tedge={tedge}

* ----------------------------------------------------------------------
* Start off lock
* ----------------------------------------------------------------------

.ic v(vctrl)={v0 + voffset} v(xlpf.nz)={v0 + voffset}

.options method=trap
.tran {tring / 100} {ncycles / fref} 0 {tring / 100}

.control
pre_osdi ../build/model/pb_vco.osdi
set num_threads=1
run
if $?sim_failed
  echo "error: transient failed"
  quit 1
end

* ----------------------------------------------------------------------
* Edge times
* ----------------------------------------------------------------------

* Error and period are taken as trig-targ intervals, because meas hands
* back absolute times with only seven digits (1 ps at 4 us).
let period = 1 / fref
let nedges = ncycles - 2
let tref   = vector(nedges)
let error  = vector(nedges)
let k = 1
while k <= nedges
  let edge = -1
  meas tran edge when v(ref)=$&vhalf rise=$&k > /dev/null
  if edge < 0
    echo "error: REFCLK edge $&k not found"
    quit 1
  end
  let tref[k - 1] = edge
  let delay = -1
  meas tran delay trig v(ref) val=$&vhalf rise=$&k targ v(fb) val=$&vhalf rise=$&k > /dev/null
  if delay = -1
    echo "error: FB edge $&k not found"
    quit 1
  end
  let error[k - 1] = delay
  let k = k + 1
end

* ----------------------------------------------------------------------
* Phase error figures
* ----------------------------------------------------------------------

* Positive error means FB lags REFCLK
let size = abs(error)
let peak = vecmax(size)
let k = 0
while size[k] < peak
  let k = k + 1
end
let peak_ps  = error[k] * 1e12
let tpeak_us = tref[k] * 1e6

let last = nedges - 1
let k = last
while k > 0 and size[k] <= 0.02 * peak
  let k = k - 1
end
let settled = k lt last
let settle_us = -1
if settled
  let settle_us = tref[k + 1] * 1e6
end

* ----------------------------------------------------------------------
* Lock over the last 20 reference cycles
* ----------------------------------------------------------------------

let locked = 1
let k = nedges - 19
while k <= nedges
  if abs(error[k - 1]) > 100e-12
    let locked = 0
  end
  let cycle = -1
  let next  = k + 1
  meas tran cycle trig v(fb) val=$&vhalf rise=$&k targ v(fb) val=$&vhalf rise=$&next > /dev/null
  if cycle < 0
    echo "error: FB period $&k not found"
    quit 1
  end
  if abs(cycle - period) > 1e-3 * period
    let locked = 0
  end
  let k = k + 1
end

* ----------------------------------------------------------------------
* Report
* ----------------------------------------------------------------------

let start_ps = error[0] * 1e12
let final_ps = error[last] * 1e12
echo "start_phase_error_ps = $&start_ps"
echo "peak_phase_error_ps  = $&peak_ps"
echo "peak_time_us         = $&tpeak_us"
echo "final_phase_error_ps = $&final_ps"
echo "locked               = $&locked"
rusage time tranpoints
if settled
  echo "settling_us          = $&settle_us"
else
  echo "error: phase error not within 2% of its peak by the last edge"
  quit 1
end
.endc

.end
