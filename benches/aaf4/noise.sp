* noise: aaf4's input-referred noise from 1 kHz to 1 MHz after trim, an estimate from .noise
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/sec_hi.spice
.include spice/sec_lo.spice
.include spice/aaf4.spice
* starting guesses for the operating points: the nodesets of tt, the only ones that a deck
* can name (the Tcl benches take those of their own corner)
.include benches/aaf4/nodesets/tt.spice

* Code pins from 0/1 sources scaled by vdd, so that the control block can step the code
* without knowing the supply.
vdd vdd 0 {vdd}
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 0
ecode0 code0 0 bit0 0 {vdd}
ecode1 code1 0 bit1 0 {vdd}
ecode2 code2 0 bit2 0 {vdd}
ecode3 code3 0 bit3 0 {vdd}
ecode4 code4 0 bit4 0 {vdd}

* the filter in normal mode; the 1 kOhm source resistor stays noisy, so its 4 uVrms counts
iref 0 ibias 10u
rref ibias 0 10meg
vsrc source 0 dc 0.9 ac 1
rsource source vin 1k
vbusy busy_in 0 0
vtone tone_in 0 0
vaz az_in 0 {vdd}
vlatch latch_in 0 0
vamp amp_in 0 0
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 100
xdut vin vout ibias vcm busy_in tone_in az_in latch_in amp_in code4 code3 code2 code1 code0 dec vdd 0 aaf4_analog
cadc vout 0 1p

.control
set num_threads=1
* KLU for the AC runs of the search; .noise needs the sparse solver (KLU breaks it)
option klu

* The trim procedure: the gain at 1 MHz against 10 kHz, searched from the MSB down for
* -3.01 dB, then the result and its neighbours. The post script runs the same procedure on
* the gains printed here and fails if it reaches another code.
set code = 0
foreach bit 16 8 4 2 1
  let trial = $code + $bit
  set trial = "$&trial"
  let level = floor($trial / 16)
  alter vbit4 dc = $&level
  let level = floor($trial / 8) - 2 * floor($trial / 16)
  alter vbit3 dc = $&level
  let level = floor($trial / 4) - 2 * floor($trial / 8)
  alter vbit2 dc = $&level
  let level = floor($trial / 2) - 2 * floor($trial / 4)
  alter vbit1 dc = $&level
  let level = $trial - 2 * floor($trial / 2)
  alter vbit0 dc = $&level
  ac dec 2 10k 1meg
  let gdb = db(v(vout))
  let last = length(gdb) - 1
  let gain = gdb[last] - gdb[0]
  echo "gain_code$trial = $&gain"
  if gain le -3.0103
    set code = "$trial"
  end
  destroy all
end
set best = $code
set bestgap = 1e9
foreach delta -1 0 1
  let neighbour = $code + $delta
  set neighbour = "$&neighbour"
  if neighbour ge 0 and neighbour le 31
    let level = floor($neighbour / 16)
    alter vbit4 dc = $&level
    let level = floor($neighbour / 8) - 2 * floor($neighbour / 16)
    alter vbit3 dc = $&level
    let level = floor($neighbour / 4) - 2 * floor($neighbour / 8)
    alter vbit2 dc = $&level
    let level = floor($neighbour / 2) - 2 * floor($neighbour / 4)
    alter vbit1 dc = $&level
    let level = $neighbour - 2 * floor($neighbour / 2)
    alter vbit0 dc = $&level
    ac dec 2 10k 1meg
    let gdb = db(v(vout))
    let last = length(gdb) - 1
    let gain = gdb[last] - gdb[0]
    echo "gain_code$neighbour = $&gain"
    let gap = abs(gain + 3.0103)
    if gap lt $bestgap
      set bestgap = "$&gap"
      set best = "$neighbour"
    end
    destroy all
  end
end

* the noise at the trimmed code
let level = floor($best / 16)
alter vbit4 dc = $&level
let level = floor($best / 8) - 2 * floor($best / 16)
alter vbit3 dc = $&level
let level = floor($best / 4) - 2 * floor($best / 8)
alter vbit2 dc = $&level
let level = floor($best / 2) - 2 * floor($best / 4)
alter vbit1 dc = $&level
let level = $best - 2 * floor($best / 2)
alter vbit0 dc = $&level
echo "code_trimmed = $best"
unset sqrnoise
option sparse
noise v(vout) vsrc dec 20 1k 1meg 1
setplot noise2
let vin_noise_uvrms = inoise_total * 1e6
echo "vin_noise_uvrms = $&vin_noise_uvrms"
print all > contributors.txt
.endc
.end
