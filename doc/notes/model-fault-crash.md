# Planted second-string fault crashed the short model bench

In the CI run of commit 334123d the fault `string2_repeat` (tap F6 of `ladder_string2` wired to the node
below it) was not caught. The short model bench exited with an error at both samples, because the
spreads measurement refused any unit drop that was not positive, and the shorted unit's drop is zero
in every second-string copy of the spreads deck. The sign-off command counts a crash as no catch.

A zero drop is a true reading of a string wired that way, so the spreads now only require each copy's
mean drop to be positive, and a shorted unit counts as a unit 100 % low. With the fault planted, the
bench then runs to its end and the model's DNL reads -1 LSB at both samples, which fails
`model_dnl_typical`, as the CI runs of commits 6a0d070 and 0d7ec1f showed.
