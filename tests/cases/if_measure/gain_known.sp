* bench gain
* expect conv_gain_db = 24.13635 within 0.005
* IF differential 72 mV peak at 100 MHz (24.136 dB for -40 dBm into 100 ohm), phase 1.1 rad at the
* window's start, 5 mV of DC offset, 1 mV of LO ripple on one side, common mode 1.3 V
.param a=0.072 dc=5m ph=1.1 t0=1.5n
BIFP IFP 0 V = 1.3 + dc/2 + a/2*cos(2*pi*100e6*(time-t0) + ph) + 1m*sin(2*pi*77e9*time)
BIFN IFN 0 V = 1.3 - dc/2 - a/2*cos(2*pi*100e6*(time-t0) + ph)
