* common well curves for the datasheet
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

* Keep the options of the well bench, whose sweeps these curves repeat.
.options method=gear reltol=1e-4 gmin=1e-12 itl1=1000
.csparam vddl_level={vddl}

.control
set wr_vecnames
set wr_singlescale
save v(vs1) v(vs2) v(vwell) v(vdda)
let sel_high = vddl_level

* start-up with equal sources
tran 10n 20u
reset

* Sweep vs1 from the end far from vs2, as the well bench does, so that each
* sweep starts from a clear decision of the well assist. Count the curves
* in a shell variable, since a vector is lost when each dc run opens a new plot.
set curves = 0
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
    wrdata well_sel{$select}_vs2_{$second}.txt v(vs1) v(vs2) v(vwell) v(vdda)
    echo wrote well_sel{$select}_vs2_{$second}.txt
    let next = $curves + 1
    set curves = "$&next"
  end
end

echo well_curves = $curves
.endc
.end
