hipstrobe calibration pair: one CAL1 and one CAL2 run on the shaper and the line
.include $ROOT/cells/toa_line.spice
.include $ROOT/cells/hipstrobe.spice
.include $ROOT/benches/calibration_fixture.spice

* The operating point of the shaper and line does not converge at ff, 1.98 V, -20 C, so the
* runs start at rest with no operating point (uic): the line in its rest pattern, the latches
* cleared and every other node at 0 V, held in reset for 0.25 ns.
.ic v(xline.tin)=0 v(xline.xs0.t0)={vdd} v(xline.xs0.t1)=0 v(xline.xs0.t2)={vdd} v(xline.xs0.t3)=0
+ v(xline.xs0.t4)={vdd} v(xline.xs0.t5)=0 v(xline.xs0.t6)={vdd} v(xline.t7)=0
+ v(xline.xs1.t0)={vdd} v(xline.xs1.t1)=0 v(xline.xs1.t2)={vdd} v(xline.xs1.t3)=0
+ v(xline.xs1.t4)={vdd} v(xline.xs1.t5)=0 v(xline.xs1.t6)={vdd} v(xline.t15)=0
+ v(xline.xs2.t0)={vdd} v(xline.xs2.t1)=0 v(xline.xs2.t2)={vdd} v(xline.xs2.t3)=0
+ v(xline.xs2.t4)={vdd} v(xline.xs2.t5)=0 v(xline.xs2.t6)={vdd} v(xline.t23)=0
+ v(xline.xs3.t0)={vdd} v(xline.xs3.t1)=0 v(xline.xs3.t2)={vdd} v(xline.xs3.t3)=0
+ v(xline.xs3.t4)={vdd} v(xline.xs3.t5)=0 v(xline.xs3.t6)={vdd} v(xline.t31)=0
+ v(xline.xs4.t0)={vdd} v(xline.xs4.t1)=0 v(xline.xs4.t2)={vdd} v(xline.xs4.t3)=0
+ v(xline.xs4.t4)={vdd} v(xline.xs4.t5)=0 v(xline.xs4.t6)={vdd} v(xline.t39)=0
+ v(xline.xs5.t0)={vdd} v(xline.xs5.t1)=0 v(xline.xs5.t2)={vdd} v(xline.xs5.t3)=0
+ v(xline.xs5.t4)={vdd} v(xline.xs5.t5)=0 v(xline.xs5.t6)={vdd} v(xline.t47)=0
+ v(xline.xs6.t0)={vdd} v(xline.xs6.t1)=0 v(xline.xs6.t2)={vdd} v(xline.xs6.t3)=0
+ v(xline.xs6.t4)={vdd} v(xline.xs6.t5)=0 v(xline.xs6.t6)={vdd} v(xline.t55)=0
+ v(xline.xs7.t0)={vdd} v(xline.xs7.t1)=0 v(xline.xs7.t2)={vdd} v(xline.xs7.t3)=0
+ v(xline.xs7.t4)={vdd} v(xline.xs7.t5)=0 v(xline.xs7.t6)={vdd} v(xline.t63)=0
+ v(xline.xs8.t0)={vdd} v(xline.xs8.t1)=0 v(xline.xs8.t2)={vdd} v(xline.xs8.t3)=0
+ v(xline.xs8.t4)={vdd} v(xline.xs8.t5)=0 v(xline.xs8.t6)={vdd} v(xline.t71)=0
+ v(xline.xs9.t0)={vdd} v(xline.xs9.t1)=0 v(xline.xs9.t2)={vdd} v(xline.xs9.t3)=0
+ v(xline.xs9.t4)={vdd} v(xline.xs9.t5)=0 v(xline.xs9.t6)={vdd} v(xline.t79)=0
+ v(xline.xs10.t0)={vdd} v(xline.xs10.t1)=0 v(xline.xs10.t2)={vdd} v(xline.xs10.t3)=0
+ v(xline.xs10.t4)={vdd} v(xline.xs10.t5)=0 v(xline.xs10.t6)={vdd} v(xline.t87)=0
+ v(xline.xs11.t0)={vdd} v(xline.xs11.t1)=0 v(xline.xs11.t2)={vdd} v(xline.xs11.t3)=0
+ v(xline.xs11.t4)={vdd} v(xline.xs11.t5)=0 v(xline.xs11.t6)={vdd} v(xline.t95)=0 v(launch)=0
+ v(xline.lb)={vdd} v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0 v(q8)=0
+ v(q9)=0 v(q10)=0 v(q11)=0 v(q12)=0 v(q13)=0 v(q14)=0 v(q15)=0 v(q16)=0 v(q17)=0 v(q18)=0
+ v(q19)=0 v(q20)=0 v(q21)=0 v(q22)=0 v(q23)=0 v(q24)=0 v(q25)=0 v(q26)=0 v(q27)=0 v(q28)=0
+ v(q29)=0 v(q30)=0 v(q31)=0 v(q32)=0 v(q33)=0 v(q34)=0 v(q35)=0 v(q36)=0 v(q37)=0 v(q38)=0
+ v(q39)=0 v(q40)=0 v(q41)=0 v(q42)=0 v(q43)=0 v(q44)=0 v(q45)=0 v(q46)=0 v(q47)=0 v(q48)=0
+ v(q49)=0 v(q50)=0 v(q51)=0 v(q52)=0 v(q53)=0 v(q54)=0 v(q55)=0 v(q56)=0 v(q57)=0 v(q58)=0
+ v(q59)=0 v(q60)=0 v(q61)=0 v(q62)=0 v(q63)=0 v(q64)=0 v(q65)=0 v(q66)=0 v(q67)=0 v(q68)=0
+ v(q69)=0 v(q70)=0 v(q71)=0 v(q72)=0 v(q73)=0 v(q74)=0 v(q75)=0 v(q76)=0 v(q77)=0 v(q78)=0
+ v(q79)=0 v(q80)=0 v(q81)=0 v(q82)=0 v(q83)=0 v(q84)=0 v(q85)=0 v(q86)=0 v(q87)=0 v(q88)=0
+ v(q89)=0 v(q90)=0 v(q91)=0 v(q92)=0 v(q93)=0 v(q94)=0 v(q95)=0

.tran 50p 9n uic

.control
save v(vddv) v(strobe)
let k = 0
while k lt 96
  save v(q$&k)
  let k = k + 1
end
let supply = @vddv[dc]
set supply = $&supply
let half = supply / 2
set half = $&half
echo vdd $supply > calibration.txt

* PULSE still rises in these runs and must be ignored.
foreach mode 1 2
  if $mode eq 1
    alter vcal1 = $supply
  else
    alter vcal1 = 0
    alter vcal2 = $supply
  end
  tran 50p 9n uic
  let last = length(time) - 1
  let codes = vector(96)
  let k = 0
  while k lt 96
    let codes[k] = v(q$&k)[last]
    let k = k + 1
  end
  let peak = vecmax(v(strobe))
  let strobe_at = -1
  meas tran strobe_at when v(strobe)=$half rise=1
  let rise_ps = strobe_at * 1e12
  echo cal$mode 0 $&peak $&rise_ps $&codes >> calibration.txt
end
.endc
.end
