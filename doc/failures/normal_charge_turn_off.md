# Normal-charge bit held off at ss_cold

The normal-charge bits have a two-section RC on their cascode gates. To let a bit drop out fast, a switch first pulled the second section (ngn) to ground whenever the bit's enable was low. At ss_cold the switch's gate, driven from the inverted enable, was still high for a moment after the enable rose, and together with the slow first section this held the cascode gate low, so the bell started late.

The switch now shorts ngn to the junction of the two sections (ngm) instead of to ground. On a turn-off the cascode gate follows the first section down through the enable's own driver, and on a turn-on it cannot hold anything low, because the junction rises first.
