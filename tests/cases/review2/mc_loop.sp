Monte Carlo loop over setseed, one load per sample
* ngspice -b -D deck=FILE -D samples=N mc_loop.sp
.control
let seed = 1
while seed <= $samples
  setseed $&seed
  echo "sample $&seed"
  source $deck
  run
  destroy all
  remcirc
  let seed = seed + 1
end
quit
.endc
.end
