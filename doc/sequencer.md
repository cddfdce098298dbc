# Sequencer

The sequencer is the part of the controller that calibrates the oscillator and closes the loop. It is not
built yet: only the integral accumulator with its sigma-delta (`rtl/slotune_integrator.sv`) exists. This page
holds the rules that the sequencer must keep, so that its logic and its bench can be written against them.
Each rule that is not built yet has a row in `signoff/pending`.

## Cold start

A cold start resets the codes and runs a binary search over the 8-bit band code with the fine code at 32.
During each trial the PFD is held in reset and the pump is off (`pfd_en` low), so vp sits at its divider
value. The loop then closes at gear F = 2. Lock is flagged after 64 reference cycles in which the fine code
stays within ±2 codes, F then moves to 8, and the codes are stored for that ratio.

## Band search trial

Each trial first waits 4 reference cycles for the ring to settle on the new band. The dividers are then
restarted on the reference edge that opens the 32-cycle count, and feedback edges are counted for 32 reference
cycles. The first feedback edge comes one whole feedback period after the restart (the dividers hold this, and
the divider bench checks it), so a count of 32 or more is an exact sign that the ring is fast. Restarting the
dividers at the start of the wait instead lets a ring up to 2.8% slow still count 32.

## End bands

If the search ends at band 0 still slow, band 0 is counted again at fine 0; if it ends at band 255 still fast,
band 255 is counted at fine 63. In tracking, when the fine code reaches 0 to 3 or 60 to 63, the band steps by
one toward the rail and the fine code moves back by one band step in fine codes. At bands 0 and 255 the
outward step is disabled and the fine code uses its whole range. The failure flag rises only when the fine code
saturates at an end band with the error remaining, and cycles spent in saturation do not count toward lock.

## Relock from stored codes

A relock loads the stored band, fine and pump codes of the new ratio, restarts the dividers on a reference
edge and holds the pump off for one cycle. Every relock starts at F = 2 with band stepping enabled and moves to
F = 8 when lock is flagged, because the supply or temperature may have moved since the codes were stored. A
supply step of 2 mV moves the ring by about 9 fine codes, which F = 8 would take well over 1 µs to walk. The
relock test therefore moves the model's supply or ring frequency between storing and recalling the codes.

## Failure

The failure flag also rises when lock has not been flagged 2048 reference cycles after the start, and the
driver then returns its calibration error code.
