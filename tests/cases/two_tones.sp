* two known tones of unequal amplitude, as the func deck writes them
* ------------------------------------------------------------------
* two_tones.sp  Known two-tone record for the tone extraction
* ------------------------------------------------------------------
* source: 0.1 V at 1 MHz and 0.1 V at 100 MHz; output: {low} V at 1 MHz and
* {high} V at 100 MHz, both starting at {tone_on}; same step and window as func.

.param low=0.3 high=0.02 tone_on=2.5u stop=4.5u
V1 s1 0 dc 0 SIN(0 0.1 1meg {tone_on})
V2 source s1 dc 0 SIN(0 0.1 100meg {tone_on})
V3 o1 0 dc 0 SIN(0 {low} 1meg {tone_on})
V4 output o1 dc 0 SIN(0 {high} 100meg {tone_on})
R1 source 0 1k
R2 output 0 1k
.tran 50p {stop} 0 50p
.control
run
wrdata func_wave.txt v(source) v(output)
.endc
.end
