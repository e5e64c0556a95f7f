array: each unit's capacitance against the feedback unit
.param rsrc=10

xarr sump sumn bpp1 bpp2 bpp3 bpp4 bpp5 bpp6 bpp7 bpp8 bppf bpn1 bpn2 bpn3 bpn4 bpn5 bpn6 bpn7 bpn8 bpnf shield array

* summing nodes held at ground through ammeters
vsump sump 0 0
vsumn sumn 0 0
vshield shield 0 0

* one bottom plate driven at a time
vbp1 srcp1 0 dc 0 ac 0
rbp1 srcp1 bpp1 {rsrc}
vbp2 srcp2 0 dc 0 ac 0
rbp2 srcp2 bpp2 {rsrc}
vbp3 srcp3 0 dc 0 ac 0
rbp3 srcp3 bpp3 {rsrc}
vbp4 srcp4 0 dc 0 ac 0
rbp4 srcp4 bpp4 {rsrc}
vbp5 srcp5 0 dc 0 ac 0
rbp5 srcp5 bpp5 {rsrc}
vbp6 srcp6 0 dc 0 ac 0
rbp6 srcp6 bpp6 {rsrc}
vbp7 srcp7 0 dc 0 ac 0
rbp7 srcp7 bpp7 {rsrc}
vbp8 srcp8 0 dc 0 ac 0
rbp8 srcp8 bpp8 {rsrc}
vbpf srcpf 0 dc 0 ac 0
rbpf srcpf bppf {rsrc}
vbn1 srcn1 0 dc 0 ac 0
rbn1 srcn1 bpn1 {rsrc}
vbn2 srcn2 0 dc 0 ac 0
rbn2 srcn2 bpn2 {rsrc}
vbn3 srcn3 0 dc 0 ac 0
rbn3 srcn3 bpn3 {rsrc}
vbn4 srcn4 0 dc 0 ac 0
rbn4 srcn4 bpn4 {rsrc}
vbn5 srcn5 0 dc 0 ac 0
rbn5 srcn5 bpn5 {rsrc}
vbn6 srcn6 0 dc 0 ac 0
rbn6 srcn6 bpn6 {rsrc}
vbn7 srcn7 0 dc 0 ac 0
rbn7 srcn7 bpn7 {rsrc}
vbn8 srcn8 0 dc 0 ac 0
rbn8 srcn8 bpn8 {rsrc}
vbnf srcnf 0 dc 0 ac 0
rbnf srcnf bpnf {rsrc}

.control
set num_threads=1
set numdgt=12
set freq = 1e6
setplot const
let caps = vector(18)
let index = 0
foreach unit vbp1 vbp2 vbp3 vbp4 vbp5 vbp6 vbp7 vbp8 vbpf vbn1 vbn2 vbn3 vbn4 vbn5 vbn6 vbn7 vbn8 vbnf
  alter $unit acmag = 1
  ac lin 1 $freq $freq
  let cap = abs(imag(i(vsump)) - imag(i(vsumn))) / (2 * pi * $freq)
  set capval = "$&cap"
  setplot const
  let caps[index] = $capval
  alter $unit acmag = 0
  let index = index + 1
end
print caps > array_caps.txt
.endc
.end
