pad capacitance by ac
.include corner.spice
.include ../cir/rx_pad.sp

vdd vdd 0 {vdd}

* whole pad
vpad pad 0 dc 0.6 ac 1
xdut pad vdd 0 rx_pad

* the kit's diodes alone
vdiode diode 0 dc 0.6 ac 1
xesdp vdd diode 0 diodevdd_2kv
xesdn vdd diode 0 diodevss_2kv

.control
set num_threads=1
let bias = vector(5)*0.2 + 0.2
let cpad = vector(5)
let cdiode = vector(5)
let k = 0
while k < 5
  alter vpad dc = bias[k]
  alter vdiode dc = bias[k]
  ac lin 1 100meg 100meg
  let cpad[k] = -imag(i(vpad))/(2*pi*100e6)
  let cdiode[k] = -imag(i(vdiode))/(2*pi*100e6)
  destroy
  let k = k + 1
end
print bias cpad cdiode
let cpad_ff = cpad[2]*1e15
let cdiode_ff = cdiode[2]*1e15
print cpad_ff cdiode_ff
.endc

.end
