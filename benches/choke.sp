* sikbias choke bench: the macro at both ends of the choke DC resistance

.include ../design/sikbias.spice

* Supplies from zero
vdd vdd 0 pwl(0 0 10u {vdd})
vcc vcc 0 pwl(0 0 1u {vcc})

* Mode: high through the ramp, low at 20 us
vmode mode_drive 0 pwl(0 0 10u {vdd} 20u {vdd} 20.01u 0)
rmode mode_drive mode 1k

* Trim code 16
vtrim_high trim_high 0 pwl(0 0 10u {vdd})
rtrim4 trim_high trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

* Choke, next stage, RF termination and sense pin
.include loads.spice

* Unit collectors through ammeters
.include ammeters.spice
vcr xr cr 0

xdut vdd 0 vcc rfin mode trim0 trim1 trim2 trim3 trim4 isense
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 cr xr gate gate bl base0 coll sikbias_units

* Absolute temperature for the PTAT target
btemp tk 0 v=temper+273.15

.options method=gear reltol=1e-4
.control
save i(vc0) i(vc1) i(vc2) i(vc3) i(vc4) i(vc5) i(vc6) i(vc7) i(vc8) i(vc9)

* Settled currents of each mode at the deck's choke, then at the other end
foreach rchoke_now 8.2 0.2
  alterparam rchoke = $rchoke_now
  reset
  tran 10n 30u
  let ion = (i(vc0)+i(vc1)+i(vc2)+i(vc3)+i(vc4)+i(vc5)+i(vc6)+i(vc7)+i(vc8)+i(vc9))/10
  let ilow = (i(vc0)+i(vc1))/2
  meas tran high avg ion from=19u to=19.9u
  meas tran low avg ilow from=29u to=29.9u
  let rchoke_used = @rchoke_dc[resistance]
  echo "choke: $&rchoke_used ohm, high $&high A, low $&low A"
  set plot_$rchoke_now = $curplot
end

* Shift of each mode from 8.2 to 0.2 ohm
let shift_high = ({$plot_0.2}.high/{$plot_8.2}.high - 1)*100
let shift_low = ({$plot_0.2}.low/{$plot_8.2}.low - 1)*100
echo "choke_shift_pct = $&shift_high"
echo "choke_shift_pct = $&shift_low"
.endc
.end
