error_amp open-loop DC gain

* Amplifier as the core loads it: 1 uA sourced into ibias as ptat_gen sends it,
* inputs near the core's common mode, vref into 41 kohm and 5 pF
xdut vdda 0 inp inn ibias pg vref error_amp
Vsupply vdda 0 {vdd}
Ibias vdda ibias 1u
Vcm cm 0 0.7
Rload vref 0 41k
Cload vref 0 5p

* Slow servo: vref low-passed at 1e-6 Hz drives inp so the output device carries
* 1.2 V / 41 kohm (29 uA); pg rises with inp - inn, which lowers vref
Rservo vref slow 1g
Cservo slow 0 159u
Vtarget target 0 1.2
Vac sig cm dc 0 ac 1
Eservo inp sig slow target 1
Vinn inn cm 0

.control
op
let iout_ua = v(vref) / 41k * 1e6
print v(pg) iout_ua
* Far above the servo corner and below the dominant pole at pg; the ratio to the
* actual input difference also removes what the servo leaves at this frequency
ac lin 1 1m 1m
let gain = mag(v(pg) / (v(inp) - v(inn)))
let gain_db = db(gain)
print gain_db
ac dec 5 1m 1meg
let open_db = db(mag(v(pg) / (v(inp) - v(inn))))
let pole_db = open_db[0] - 3
meas ac pole_hz when open_db = pole_db
.endc
.end
