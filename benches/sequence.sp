* sikbias supply sequencing: VCC late, removed and restored while VDD is up

.include ../design/sikbias.spice

* VDD first, VCC at 50 us in 1 us, off at 80 us, back at 100 us in 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
vcc vcc 0 pwl(0 0 50u 0 51u {vcc} 80u {vcc} 81u 0 100u 0 110u {vcc})

* Mode high and trim code 16, both following VDD
vmode mode_drive 0 pwl(0 0 10u {vdd})
rmode mode_drive mode 1k
rtrim4 mode_drive trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

* Choke, next stage, RF termination and sense pin
.include loads.spice

* Unit collectors through ammeters
.include ammeters.spice

xdut vdd 0 vcc rfin mode trim0 trim1 trim2 trim3 trim4 isense
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 xr xr gate gate bl base0 coll sikbias_units

btemp tk 0 v=temper+273.15

* Loosen vntol to 10 uV, because the replica's self-heating model stalls at -40 C while its collector sits at 0 V
.options method=gear reltol=1e-4 vntol=1e-5
.control
save i(vc0) i(vc1) i(vc2) i(vc3) i(vc4) i(vc5) i(vc6) i(vc7) i(vc8) i(vc9) i(vcc) i(vcoll) v(gate) v(tk)
tran 20n 130u 0 50n

* Largest unit and VCC currents once VCC arrives
let unit_peak = 0
foreach unit 0 1 2 3 4 5 6 7 8 9
  meas tran peak_now max i(vc$unit) from=50u to=130u
  let unit_peak = unit_peak gt peak_now ? unit_peak : peak_now
end
meas tran vcc_low min i(vcc) from=50u to=130u
let unit_peak_ma = unit_peak*1000
let vcc_peak_ma = -vcc_low*1000

* Gate while VCC is absent
meas tran gate_waiting find v(gate) at=49u

* Unit current after VCC is restored
meas tran coll_end avg i(vcoll) from=129u to=130u
let target = 1e-3*v(tk)[0]/300.15
let recovery = (coll_end/10/target - 1)*100

echo "gate_waiting_v = $&gate_waiting"
echo "unit_peak_ma = $&unit_peak_ma"
echo "vcc_peak_ma = $&vcc_peak_ma"
echo "recovery_error_pct = $&recovery"
.endc
.end
