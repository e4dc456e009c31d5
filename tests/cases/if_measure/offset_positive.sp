* bench offset
* expect if_offset_mv = 3.700 within 0.01
* IFP 3.7 mV above IFN, with 10 mV of LO ripple and 3 mV of its second harmonic on one side
* (the window reads under 1 uV per mV of differential 77 GHz ripple: 20 LO periods on the 0.5 ps grid)
BIFP IFP 0 V = 1.3 + 1.85m + 10m*sin(2*pi*77e9*time) + 3m*cos(2*pi*154e9*time)
BIFN IFN 0 V = 1.3 - 1.85m
