# Output stage fingers at the fast corner

The output nfet of the buffer was first drawn as W = 6 um with nf = 2 (and later 6.4 um with nf = 2 or 3). The fast corner (ff, -40 C) then stops before the transient, because the BSIM parameter check of the selected bin (nshort_model.16, 5 to 7 um) reports u0 and pclm below zero at that temperature. The same device with nf = 1 runs at every corner.

Every device in the output buffer, the sampler and the prescaler is now a single finger. If the layout needs fingers, the split device must be simulated at the fast corner before it replaces the single one, or its width per bin checked against the model.
