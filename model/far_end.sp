* far-end driver, a bench model with ideal controlled sources, not part of the ip
.subckt far_end outp outn data cm

* edge pole
edata dbuf 0 data 0 1
rpole dbuf dslow 1k
cpole dslow 0 68f

* current steering, v(data) = +1 drives 3.5 mA out of outp and back into outn
gpush 0 outp dslow 0 3.5m
gpull outn 0 dslow 0 3.5m

* common mode from the bench's cm node, not from the load
rcmp outp cm 5k
rcmn outn cm 5k

* pad and esd
cpadp outp 0 200f
cpadn outn 0 200f
.ends far_end
