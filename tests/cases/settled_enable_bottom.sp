* ------------------------------------------------------------------------------
* settled_enable_bottom.sp  sg13g2_ebufn_2 enable from the settled state
* ------------------------------------------------------------------------------
.lib     cornerMOSlv.lib mos_tt
.include NETLIST
.temp    -40
.option  seed=1

vvdd       VDD        0  VDD_VALUE
vvss       VSS        0  0
vhigh      data_high  0  VDD_VALUE
vlow       data_low   0  0

* enable ramps, each from t = 0
vte_rise   te_rise    0  pwl(0 VDD_VALUE RISE_RAMP 0)
vte_fall   te_fall    0  pwl(0 VDD_VALUE FALL_RAMP 0)
vte_high   te_high    0  pwl(0 VDD_VALUE CHARGE_RAMP 0)
vte_low    te_low     0  pwl(0 VDD_VALUE CHARGE_RAMP 0)

* delay and transition, Z rising with A=1 and falling with A=0
xrise      z_rise     data_high  te_rise  VDD VSS  sg13g2_ebufn_2
crise      z_rise     0          RISE_LOAD
xfall      z_fall     data_low   te_fall  VDD VSS  sg13g2_ebufn_2
cfall      z_fall     0          FALL_LOAD

* TE_B charge at the first load, A=1 and A=0
xhigh      z_high     data_high  te_high  VDD VSS  sg13g2_ebufn_2
chigh      z_high     0          CHARGE_LOAD
xlow       z_low      data_low   te_low   VDD VSS  sg13g2_ebufn_2
clow       z_low      0          CHARGE_LOAD

* Z holds, for the operating point only
HOLD vhold_rise  z_rise  0  0
HOLD vhold_fall  z_fall  0  VDD_VALUE
HOLD vhold_high  z_high  0  0
HOLD vhold_low   z_low   0  VDD_VALUE

* settled state of the transient
INITIAL

.control
set num_threads=1
let stage = STAGE

* Stage 0 solves the settled state with the driver off and each Z held at
* the rail opposite its final level, and prints every node of the cells.
if stage eq 0
  op
  foreach node z_rise xrise.net1 xrise.net2 xrise.net3 xrise.net4 z_fall xfall.net1 xfall.net2 xfall.net3 xfall.net4 z_high xhigh.net1 xhigh.net2 xhigh.net3 xhigh.net4 z_low xlow.net1 xlow.net2 xlow.net3 xlow.net4
    let level = v($node)
    echo omniarc node $node $&level
  end
end

* Stage 1 starts each transient from .ic at that state, with no hold on Z.
if stage eq 1

  * rise at its point
  let ramp = RISE_RAMP
  let tstop = RISE_STOP
  let tmax = ramp / DIVISIONS
  let late = 0.999 * tstop
  tran $&tmax $&tstop 0 $&tmax
  meas tran rise_delay      trig v(te_rise) val=HALF fall=1 targ v(z_rise) val=HALF rise=1
  meas tran rise_transition trig v(z_rise) val=LOW rise=1 targ v(z_rise) val=HIGH rise=1
  meas tran rise_start      find v(z_rise) at=0
  meas tran rise_end        find v(z_rise) at=$&late
  echo omniarc rise $&rise_delay $&rise_transition $&rise_start $&rise_end
  destroy all

  * fall at its point
  let ramp = FALL_RAMP
  let tstop = FALL_STOP
  let tmax = ramp / DIVISIONS
  let late = 0.999 * tstop
  tran $&tmax $&tstop 0 $&tmax
  meas tran fall_delay      trig v(te_fall) val=HALF fall=1 targ v(z_fall) val=HALF fall=1
  meas tran fall_transition trig v(z_fall) val=HIGH fall=1 targ v(z_fall) val=LOW fall=1
  meas tran fall_start      find v(z_fall) at=0
  meas tran fall_end        find v(z_fall) at=$&late
  echo omniarc fall $&fall_delay $&fall_transition $&fall_start $&fall_end
  destroy all

  * TE_B charge at the first slew and load
  let ramp = CHARGE_RAMP
  let tstop = 20 * ramp
  let tmax = ramp / DIVISIONS
  tran $&tmax $&tstop 0 $&tmax
  meas tran high_delay      trig v(te_high) val=HALF fall=1 targ v(z_high) val=HALF rise=1
  meas tran high_transition trig v(z_high) val=LOW rise=1 targ v(z_high) val=HIGH rise=1
  meas tran low_delay       trig v(te_low) val=HALF fall=1 targ v(z_low) val=HALF fall=1
  meas tran low_transition  trig v(z_low) val=HIGH fall=1 targ v(z_low) val=LOW fall=1

  * The window is four times the greater delay plus transition of the two
  * edges, a negative delay counting as zero, as the project defines it.
  let high_span = high_delay * (high_delay gt 0) + high_transition
  let low_span  = low_delay * (low_delay gt 0) + low_transition
  let window    = 4 * (high_span * (high_span ge low_span) + low_span * (low_span gt high_span))
  let finish    = ramp + window
  if finish gt tstop
    echo omniarc error: window of $&window s runs past the transient
  end
  meas tran high_ramp   integ i(vte_high) from=0 to=$&ramp
  meas tran low_ramp    integ i(vte_low)  from=0 to=$&ramp
  meas tran high_window integ i(vte_high) from=0 to=$&finish
  meas tran low_window  integ i(vte_low)  from=0 to=$&finish
  meas tran high_end    find v(z_high) at=$&finish
  meas tran low_end     find v(z_low)  at=$&finish

  * static gate current of TE_B before the edge and after the output settled
  meas tran high_before find i(vte_high) at=0
  meas tran low_before  find i(vte_low)  at=0
  meas tran high_after  find i(vte_high) at=$&finish
  meas tran low_after   find i(vte_low)  at=$&finish
  echo omniarc charge $&high_ramp $&low_ramp $&high_window $&low_window $&window $&high_end $&low_end $&high_before $&low_before $&high_after $&low_after
  echo omniarc edges $&high_delay $&high_transition $&low_delay $&low_transition
  destroy all

  * DC level of each enabled output
  alter @vte_rise[pwl] = [ 0 0 1 0 ]
  alter @vte_fall[pwl] = [ 0 0 1 0 ]
  alter @vte_high[pwl] = [ 0 0 1 0 ]
  alter @vte_low[pwl]  = [ 0 0 1 0 ]
  op
  let final_rise = v(z_rise)
  let final_fall = v(z_fall)
  let final_high = v(z_high)
  let final_low  = v(z_low)
  echo omniarc final $&final_rise $&final_fall $&final_high $&final_low
end
.endc
.end
