Varactor operating point warnings
=================================

Every MOS varactor has its drain and source on one net, and from the all-zero first guess of an operating point its internal nodes have no usable path. ngspice prints "singular matrix" for a node such as xfirst.n7#di and then converges by gmin stepping to the same solution.

The decks set ``.options noopiter rshunt=1e12``, which removes the warning in most runs but not all. The results are unaffected, but the project's hand runner treats the warning as a failure, so a run that shows it must be read from its run.log.
