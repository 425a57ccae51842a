# Low side engaged while the pre-charge was pulling GH

A PWM low during low-side release could reach low-side engage after the release flag had already started the pre-charge, so the slow GL charge ran while GH was off AVIN. The directed sequencer test flagged the low side driven without `gh_high`.

Fix: the slow GL charge and the exit to idle low both wait for `gh_high`.
