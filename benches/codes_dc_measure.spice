* Codes at DC: an operating point at each code that a swapped pair of bits moves, on the current in vmeasure

.control
set num_threads=1
save vmeasure#branch

* Make the vectors before the first op, so that they live in the const plot, which every op's plot reads
let codes = vector(10)
compose codes values 255 0 1 2 4 8 16 32 64 128
let currents = vector(10)
let supply = @vcode7[dc]
let index = 0
let code = 0
let bit = 0
let level = 0

* Run code 255 from the code pins' own sources, then code 0 and each bit alone
op
let currents[0] = i(vmeasure)
let index = 1
while index < 10
  let code = codes[index]
  let bit = 0
  while bit < 8
    let level = supply * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
    alter vcode$&bit dc=$&level
    let bit = bit + 1
  end
  op
  let currents[index] = i(vmeasure)
  let index = index + 1
end
setplot const

* Take the worst error against code times a 255th of full scale
let lsb = currents[0] / 255
let errors = abs(currents - codes * lsb) / lsb
let worst = vecmax(errors)
print codes currents errors
echo "error_lsb = $&worst"
.endc
