# Replica bias at the top band: triode rule and OTA headroom

At band 31 and integral code 1023, ss and 1.71 V, the replica loop has to pull `vbp` low enough that the loads stay in triode (Vsg - |Vt| - Vsw above zero). Three faults were found on the way, all with the ring bench's operating-point check at -40 and 125 °C:

- Widening the loads from W = 8 to 12 um, meant to give them headroom, did the opposite. At a fixed current and swing a wider load has less overdrive and moves toward saturation. The check read -119 mV at -40 °C. The loads are back at W = 8 um.
- A W = 5.6 um load needed more Vsg than the OTA could give: `vbp` sat on the OTA's floor and the swing grew to 0.51 V.
- The OTA's nfet mirror needed 0.86 V of Vgs at 125 °C, which left the replica-side pfet of the pair in triode (0.08 V across it), so the OTA had almost no gain and the swing sat 20 to 60 mV high. The mirror is now nfet_01v8_lvt (W = 4, L = 1), the pair has L = 0.3 um for gain, the followers drop about 1 V, and the OTA and followers run from a fixed 20 uA from `bias_gen` instead of a copy of the tail current.

With these the swing holds within 12 mV of vdd/4 at both temperatures, and the headroom reads +37 mV at -40 °C and +229 mV at 125 °C (ss, 1.71 V). The margin at -40 °C is thin, and it is printed by the ring bench at every corner as `load_headroom_mv`.
