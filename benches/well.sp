* common well in a dc sweep of both sources
.include ../circuits/supply_mux.sp
.include ../circuits/mux_well.sp

* sources
Vs1 vs1_gen 0 dc {vdd} pwl(0 0 10u {vdd})
Rs1 vs1_gen vs1 2
Vs2 vs2_gen 0 dc {vdd} pwl(0 0 10u {vdd})
Rs2 vs2_gen vs2 2
Vvddl vddl_gen 0 dc {vddl} pwl(0 0 5u {vddl})
Rvddl vddl_gen vddl 2
Vsel sel_gen 0 dc 0
Rsel sel_gen sel 1k

* device under test and its load of about 30 uA
Xdut vs1 vs2 sel vddl vdda vwell 0 supply_mux
Xdut_well vs1 vs2 vdda vwell 0 supply_mux_well
Rload vdda 0 100k
Cload vdda 0 10p

* Keep the ngspice default gmin, which draws about 3 pA from the well.
* Allow 1000 Newton iterations for each operating point. With the default
* 100, the first point of a sweep that starts on the other side of the
* assist's decision can fail, and ngspice then falls back to a transient
* operating point that leaves the well and the assist between states.
.options method=gear reltol=1e-4 gmin=1e-12 itl1=1000
.csparam vddl_level={vddl}

.control
save v(vs1) v(vs2) v(vwell) v(vdda)
let sel_high = vddl_level

* start-up with equal sources
tran 10n 20u
let vwell_end = v(vwell)[length(v(vwell)) - 1]
echo well after ramp at $&vwell_end V

* Reset before the dc sweeps, which otherwise start from the stored
* transient state and report wells above both sources.
reset
set worst = 0

* Sweep vs1 in 5 mV steps from the end far from vs2, so that each sweep
* starts from a clear decision of the well assist rather than from the
* metastable point of its hysteresis at equal sources.
foreach select 0 1
  if $select = 1
    alter vsel dc = $&sel_high
  else
    alter vsel dc = 0
  end
  foreach second 2.2 2.5 2.9 3.3 3.6
    alter vs2 dc = $second
    if $second < 2.9
      dc vs1 3.6 2.2 -5m
    else
      dc vs1 2.2 3.6 5m
    end
    let higher = (v(vs1) gt v(vs2)) * v(vs1) + (v(vs1) le v(vs2)) * v(vs2)
    let droop = vecmax(higher - v(vwell))
    echo sel $select vs2 $second droop $&droop V
    if droop > $worst
      set worst = $&droop
    end
  end
end

let droop_mv = $worst * 1e3
echo droop_mv = $&droop_mv
.endc
.end
