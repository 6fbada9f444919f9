Trim count read 12 at most
==========================

What was seen
-------------
trim_conversions read 8 to 12 conversions at every corner, never more. The
search stopped at 12 conversions whether or not one word led by three votes,
so the row could not fail. The design review (review of the corners-and-core
landing, finding D3) counted 312 of 2000 synthetic channels with 0.3 mV of
noise that ended on that cap without a lead of three.

Cause
-----
The cap was the search's own limit, set to the row's limit. Removing it was
no cure either (finding E1 of the same review). With a lead of three votes,
about 15 % of noisy channels then need more than 12 conversions, and a
noise-free channel whose real step differs from the assumed one alternates
its vote for ever.

Fix
---
The search reads the code at trim 16, predicts the word from it with the
table's step and polarity, and walks to the sign change at the pedestal, each
reading closing one end of the bracket. Five votes at half a step either side
of the pedestal follow, decided by majority. The search then stops whatever
the votes say, so the printed count is what the channel needed, and a channel
that needs more than 12 fails the row. ``tests/test_trim.py`` shows a search
with eleven votes and a channel with a 2 mV step printing 14 and 16
conversions. On 500 seeded synthetic channels with 0.3 mV of noise and a step
within 20 % of the assumed one, the count ran from 7 to 10 and the worst
chosen word was 0.76 mV from zero.
