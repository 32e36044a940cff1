# Doubler lower-pair level shift

The first doubler bench at tt drew 573 uA instead of about 760 uA, and the output swing was 0.30 V instead of 0.4 V. The lower pairs were driven through nfet_01v8 source followers (W=2 L=0.15 at 40 uA). With body effect each follower dropped about 0.93 V, so the lower-pair gates sat at 0.49 to 0.87 V and the common tail node fell to 0.11 V. The tail mirrors were in triode and delivered well under their 300 uA.

We changed the followers to nfet_01v8_lvt (W=4), which lifts the shifted levels to 0.65 to 1.05 V. The lower pairs were widened to W=10 and the bias diode and every mirror unit were widened to W=8 L=1 to cut the mirror overdrive. The tail node now sits at 0.28 V, the supply current is 734 uA and the swing is 0.41 V. The load resistors were lengthened slightly (l=1.84 on res_high_po_1p41) to bring the swing back to 0.4 V at the full 600 uA.
