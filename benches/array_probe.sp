array probe: coupling of the lines beside the array to its summing nodes
.include build/layout/array_probe_lines.spice

* summing nodes held at ground through ammeters, every other net grounded
vsump sump 0 0
vsumn sumn 0 0
vshield shield 0 0
vbpp1 bpp1 0 0
vbpp2 bpp2 0 0
vbpp3 bpp3 0 0
vbpp4 bpp4 0 0
vbpp5 bpp5 0 0
vbpp6 bpp6 0 0
vbpp7 bpp7 0 0
vbpp8 bpp8 0 0
vbppf bppf 0 0
vbpn1 bpn1 0 0
vbpn2 bpn2 0 0
vbpn3 bpn3 0 0
vbpn4 bpn4 0 0
vbpn5 bpn5 0 0
vbpn6 bpn6 0 0
vbpn7 bpn7 0 0
vbpn8 bpn8 0 0
vbpnf bpnf 0 0

.control
set num_threads=1
set numdgt=12
.include build/layout/array_probe_sources.spice
set freq = 1e6
setplot const
let count = 0
foreach line $lines
  let count = count + 1
end
let total = vector(count)
let to_sump = vector(count)
let to_sumn = vector(count)
let index = 0

* one line driven at a time; its own current is its whole capacitance
foreach line $lines
  alter $line acmag = 1
  ac lin 1 $freq $freq
  let omega = 2 * pi * $freq
  let ctotal = abs(imag(i($line))) / omega
  let cp = abs(imag(i(vsump))) / omega
  let cn = abs(imag(i(vsumn))) / omega
  set value_total = "$&ctotal"
  set value_sump = "$&cp"
  set value_sumn = "$&cn"
  setplot const
  let total[index] = $value_total
  let to_sump[index] = $value_sump
  let to_sumn[index] = $value_sumn
  alter $line acmag = 0
  let index = index + 1
end
print total to_sump to_sumn > array_probe_caps.txt
.endc
.end
