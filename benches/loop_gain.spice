* Loop gain by voltage and current injection

* Needs Vinject from vref to vdrive (ac 1) and Iinject into vref (ac 0); vdrive returns the loop.
.control
* Guess at the run temperature
alterparam tguess = $temp
reset
ac dec 40 0.01 10g
let tv = -v(vdrive) / v(vref)
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 0.01 10g
let ti = i(vinject) / (1 - i(vinject))
let tloop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
.endc
.include margins.spice
