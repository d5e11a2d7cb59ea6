Servo op-amp input offset at the macro's operating point

.param vout=1.9

* Supply and the PTAT bias that the mirror's IAMP output gives
vdd vdd 0 {vdd}
bamp vdd ibias i=10u*(temper+273.15)/300.15

* Hold INN on the collector level and feed the output back to INP through an inverting shift
* The replica inverts in the macro's loop, so this loop settles with the output at vout and reads
* the input offset as INP less INN.
vref inn 0 {vcc}
bfeed inp 0 v={vcc} - (v(out) - {vout})

xamp vdd 0 inp inn out ibias servo_amp

.nodeset v(out)={vout}

.control
op
let offset = (v(inp) - v(inn))*1000
let level = v(out)
echo "offset_mv = $&offset"
echo "out_v = $&level"
.endc
.end
