# Charge pump current and switch timing

The first charge pump delivered about 13 uA instead of 40 uA at tt, and in lock vprop sat 2.4 mV above vprop_ref, which is about 230 ps of equivalent phase error.

We found two causes for the low current. The pfet_01v8 up mirror (W=16, L=2) needed about 1.3 V of gate drive at 40 uA, which left the nfet feeding it nearly out of saturation. The testbench reference mirror had the same problem and gave only about 10 uA instead of 20 uA. Both pfet mirrors are now W=32, L=1, and the testbench resistor was shortened to match. The pump now gives 39.4 uA up and 40.4 uA down at tt.

The offset came from the switch drive. The up dump switch turned off one gate before the up out switch turned on, so the up source drain charged toward vdd during the gap and that charge then went into vprop. The down branch had the opposite order, so its gap charge went to vprop_ref. A second version drove the pfet out switch from a nand2 and the nfet out switch from an inv and a nor2, which made the pulse widths differ through the unequal rise and fall delays and raised the lock offset to 3.0 mV. Both branches now use the same inv and nor2 cells, and each dump gate follows its out gate by one inverter. This gives 1.0 mV in lock at tt.

The static pump currents were first measured with vprop_ref left on the buffer. The buffer output moved by up to 80 mV with the dump current, so the resistor current differed between instances and the computed mismatch swung by ±50%. The testbench now forces vprop_ref on the static instances.
