* bench offset
* expect if_offset_mv = -5.200 within 0.01
* IFP 5.2 mV below IFN (the sign of the row's figure), LO ripple on the other side
BIFP IFP 0 V = 1.3 - 2.6m
BIFN IFN 0 V = 1.3 + 2.6m + 10m*sin(2*pi*77e9*time + 0.4)
