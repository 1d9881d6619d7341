Varactor bandwidth widening
===========================

The negative Miller varactors widen the cascade bandwidth by about 1% at every corner, against a stretch goal of 25%. The cell bandwidth is set by its output node, where the load wire, the summer gates and the drains of the 216-fin output pair sit behind 245 ohm. A varactor pair adds (1 - 1/A)C to that node while cancelling (A - 1)C at a node that does not limit the bandwidth, and the cell gain is only about 1.7. Varactors of 64 fins measured 5% to 10% slower, so they are kept at 8 fins on the first-stage nodes.
