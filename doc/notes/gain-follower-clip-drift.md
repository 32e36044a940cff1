# Proportional current still rising past its clip

The model's block fit takes the proportional current at 0.4 V from `vprop_ref` as its full scale and fails when 0.5 V moves the tail current by more than 2% of the change from balance. Two sizings of the followers in `vtoi` broke that rule in DC sweeps of `vprop` on the noise bench's bias chain with one ring tail at band 24 and code 502 (schematic, scratch deck outside CI):

| Sizing | Rise from 0.4 to 0.5 V, share of full scale |
|---|---|
| Feedback pfets and copy at l=1, sinks at l=4 | 2.4% at tt, 2.6% at ff_cold |
| Feedback pfets and copy at l=1.5, sinks at l=2 | 2.0% at ff_cold |

Cause: past the clip the vprop follower's source goes on rising with `vprop`. That takes Vds from its feedback pfet, whose copy onto `vbn` keeps its own Vds, so the copy gains current through the channel-length modulation that the two do not share. The other follower's sink sees its drain rise as well, and with l=2 its output conductance adds a second slope.

Fix: the feedback pfets and the copy stay at l=1.5, and the sinks are l=4. The same sweeps give 0.5 to 1.5% over tt, ss_hot, ff_cold, both crossings and both temperature ends at tt, and the block fits of the model bench pass the rule at every corner and N (extracted core).
