* bench offset
* expect no if_offset_mv
* IFN's source is garbled (no value): the bench's lines must give no figure
BIFP IFP 0 V = 1.3 + 1.85m
BIFN IFN 0 V = 1.3 - 
