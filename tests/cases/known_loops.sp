Known loops for the double-injection expression of the stability benches
* An inverting amplifier of gain g behind rout drives rload parallel to cload, whose voltage
* is its own input. Broken at its output by the benches' probe lines, its loop gain is
* T = g Z/(Z + rout) with Z = rload || cload.
.param gain=10 rout=1k rload=1k cload=1f

egain drv 0 fbk 0 {-gain}
rout drv amp {rout}
vi fbk amp dc 0 ac 0
ii 0 amp dc 0 ac 0
rload fbk 0 {rload}
cload fbk 0 {cload}

.control
set num_threads=1
foreach case 1 2 3
  if $case = 2
    alterparam rload=4k
  end
  if $case = 3
    alterparam rload=1e12
    alterparam cload=1n
  end
  reset
  alter vi acmag=1
  alter ii acmag=0
  ac lin 1 159.1549k 159.1549k
  set first = $curplot
  alter vi acmag=0
  alter ii acmag=1
  ac lin 1 159.1549k 159.1549k
* expression
  let t_real_$case = real(loopgain)
  let t_imag_$case = imag(loopgain)
  print t_real_$case t_imag_$case
end
.endc
.end
