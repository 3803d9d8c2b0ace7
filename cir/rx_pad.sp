.subckt rx_pad pad vdd vss

* esd clamps
xesdp vdd pad vss diodevdd_2kv
xesdn vdd pad vss diodevss_2kv

* pad metal
* the kit's bondpad model is empty, so this capacitor stands for the pad metal;
* 148 fF tops up the 52 fF of the two diodes at 0.6 V to 200 fF
cmetal pad vss 148f

.ends rx_pad
