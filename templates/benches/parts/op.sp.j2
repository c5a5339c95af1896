* operating point: where Newton and gmin stepping land on a false state (the output common mode away from
* vcm or the reference off), it is solved again with gmin raised, and then by source stepping; later
* analyses keep the option that worked, and op_tries gives the number of solves
set op_tries = 1
op
let op_false = abs((v(outp)+v(outn))/2 - v(vcm)) gt 0.05 or -i(vdd) lt 0.2m
if op_false
  set op_tries = 2
  option gmin=1e-10
  op
  let op_false = abs((v(outp)+v(outn))/2 - v(vcm)) gt 0.05 or -i(vdd) lt 0.2m
  if op_false
    set op_tries = 3
    option gmin=1e-12
    option gminsteps=0
    op
  end
end
echo "op_tries = $op_tries"
