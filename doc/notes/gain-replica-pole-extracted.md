# Replica pole under 10 MHz at ss_hot on the extracted core

The architecture keeps the replica-bias pole at 10 MHz or more at ss_hot. The ring bench on the extracted quadrature core (`signoff sim`, ring bench at each corner) found it just under that at band 16:

| Pole of the response to a proportional step, MHz | tt | ss_hot | ff_cold |
|---|---|---|---|
| Band 16, extracted core | 12.07 | 9.81 | 14.52 |
| Band 16, schematic with estimated wire loads (CI run) | 12.6 | 10.3 | 15.2 |
| Band 31 and code 1023, extracted core | 15.55 | 11.01 | 20.04 |
| Band 31 and code 1023, schematic (CI run) | 16.3 | 11.5 | 21.0 |

The pole fell by 4 to 5% at every corner when the schematic's wire estimates gave way to the drawn core's extracted capacitance. Which nets carry the difference (the `vbp` line to the eight loads or the replica's own nodes) is not traced yet.

At ss_hot the ring now locks N = 12 in band 31, where the pole is 11.01 MHz, and N = 8 in band 15, near the 9.81 MHz figure. The loop rows hold there on the extracted core: the model bench at ss_hot gives 3.03 MHz of bandwidth and 1.29 dB of peaking at the worst case, and the loop bench meets every row. No fix is made here, because `replica_bias` belongs to the drawn core. The pole is a figure of the ring bench, not a row.
