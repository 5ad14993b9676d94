# Six cores in one stability deck

The stability bench first held six copies of the core in one deck, one for each code (0, 512 and 1023
for A and the output buffer, 32, 544 and 992 for B). Every AC analysis solves its own operating point,
and the deck needed five of them (one for the bias currents, two for A and B together, two for the
output buffer). With six copies the operating point took about 48 s at typical, on an idle machine,
through a failed dynamic gmin stepping and then true gmin stepping, where one copy alone takes about
2 s by the same route. In the CI run of commit 334123d the bench took 247 s a corner.

Other routes to the operating point were slower on six copies (52 s is the default, which we kept):
an iteration limit of 1000 gave 79 s, true gmin stepping from the start 99 s, no gmin stepping (source
stepping) 92 s, and true gmin stepping without the first Newton attempt 92 s. Nodesets had not helped
earlier either.

The bench is now a command, `python3 -m ladder.stability`, that writes one deck for each code with
one copy of the core and runs them in turn. At typical it took 69 s in all and gave the same phase
margins as the six-copy deck to within 0.001 degree.
