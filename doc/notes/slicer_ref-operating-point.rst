Slicer reference deck convergence
=================================

The first deck decoded the code bits with behavioural sources from a swept voltage. The dc sweep and several operating points failed with a time step too small on ``refp``, because source stepping scales the code voltage as well and so changed the bits while ngspice was still searching for a solution. Each bit is now an ordinary voltage source set from a parameter, and every code gets its own operating point after ``alterparam`` and ``reset``. A ``.nodeset`` on the follower loop of the unit reference was added after one operating point still failed at ff.

A second fault gave no error at all. At ff the operating point of trim code 15 put ``refp`` 2.1 mV too high, which showed as a DNL of 2 LSB. A transient that stepped the code from 14 to 15 settled to the expected 15.78 mV, so the operating point was wrong and the circuit was not. The wrong point appeared only after the first Newton pass had failed and gmin stepping started from where it left off. Raising ``itl1`` moved the fault to another code. With ``.option noopiter`` every operating point starts with gmin stepping, and the trim DAC at ff shows a DNL of 0.002 LSB. The option is also set in the summer deck.
