# Output buffer input level shift

The first operating point of the converter had its tail mirror in deep triode (tail node at 46 mV) and the pair carried far less than 200 uA. The doubler outputs sit at a common mode of about 1.6 V, and the pfet diode loads hold the pair drains near 0.9 V, so there was no room for the pair and its tail between the two.

We placed a source follower on each input to drop the common mode before the pair. Regular-Vt followers dropped 0.87 V because of body effect, which still left the tail at 0.15 V. With nfet_01v8_lvt followers (W=8, 60 uA each), a wider lvt pair (W=10) and a wider bias mirror (W=10, L=1), the tail node now stays above 0.3 V during switching at tt. The followers cost 120 uA and keep the input load at about 3.6 fF per pin.
