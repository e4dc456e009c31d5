* bench gain
* expect conv_gain_db = 18.11575 within 0.005
* Half the amplitude of gain_known (36 mV peak: 6 dB less), phase -2.3 rad, -4 mV of DC offset
.param a=0.036 dc=-4m ph=-2.3 t0=1.5n
BIFP IFP 0 V = 1.3 + dc/2 + a/2*cos(2*pi*100e6*(time-t0) + ph) + 1m*sin(2*pi*77e9*time)
BIFN IFN 0 V = 1.3 - dc/2 - a/2*cos(2*pi*100e6*(time-t0) + ph)
