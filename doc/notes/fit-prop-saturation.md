# Proportional full scale read where the tail saturates

The model's fit of the proportional path took the tail current at ±0.4 V of `vprop` against `vprop_ref` as full scale, and stopped with an error unless a step 0.1 V further moved the tail by less than 2% of its change from zero offset. A V-to-I that saturates further out, such as a degenerated pair whose linear range is set by its resistor, would have stopped every bench that fits the model.

The fit now treats ±0.4 and ±0.5 V as its first sweep and widens it through its own tail runs, as the other block fits do (note "Block fits that bracket what they measure"):

| Fit | Widened when | Widens by | Bound |
|---|---|---|---|
| Proportional full scale, each side of `vprop_ref` | the step to the next offset moves the tail by 2% or more of its change from zero offset, at every offset of the sweep | 0.1 V past the top, then 0.2 and 0.4 V | the nearer rail from `vprop_ref`, the lesser of `vprop_ref` and the supply less `vprop_ref` |

Full scale is the first offset at which the tail has stopped moving, taken on each side, and `fit_prop_saturation_v_nN` prints the larger of the two. Nothing else in the fit assumes a tanh: the slope still comes from ±20 mV, and `vprop_fs` is full scale over that slope.

In the model bench runs of this tree (`signoff sim`, extracted core) the first sweep brackets at every corner, with full scale at 0.4 V for N = 8, 10 and 12, so the fitted parameters are those of the fixed bound. The unit tests cover a tanh, a tail below `vprop_ref`, and a clipped line that saturates at 0.55 V and is found at 0.6 V after one widening.
