* bench gain
* expect no conv_gain_db
* IFN is not there: the bench's lines must give no figure
.param a=0.072 dc=5m ph=1.1 t0=1.5n
BIFP IFP 0 V = 1.3 + dc/2 + a/2*cos(2*pi*100e6*(time-t0) + ph)
