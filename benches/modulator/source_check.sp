* Shaped noise source of the full form against its formula
* ------------------------------------------------------------------------------
* source_check.sp : density of the trnoise source by repeated runs
* ------------------------------------------------------------------------------
* Run in a scratch folder: ngspice -b source_check.sp, then
* python3 source_check.py FOLDER. Thirty records of the full form's length,
* each a fresh draw, with a white part of 1 mV and a 1/f^0.87 part of 1 mV.

vw white   0 dc 0 trnoise(1m 250n 0 0)
vf flicker 0 dc 0 trnoise(0 250n 0.87 1m)
rw white   0 1k
rf flicker 0 1k

.control
set num_threads=1
let run = 0
while run < 30
  tran 250n 16.5m
  linearize v(white) v(flicker)
  wrdata record{$&run}.txt v(white) v(flicker)
  let run = run + 1
  reset
end
.endc
.end
