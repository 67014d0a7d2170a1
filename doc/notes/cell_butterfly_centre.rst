Extra crossings at the centre of the read butterfly
===================================================

Design
------

The margin script rotates both transfer curves by 45 degrees and takes the gap
between them along the diagonal. The gap falls through zero at the metastable
point, which splits the two lobes, and rises through zero at the stable points.

Failure
-------

The first version expected exactly one falling crossing. On a scratch run of an
early sizing at sf, 1.45 V and -40 C, the read butterfly crossed three times within
0.19 V of the diagonal, and the script stopped with an error instead of giving a
margin.

Cause and fix
-------------

At that corner the two read curves are shallow near the centre and lie within
2 mV of each other there, so they weave across one another. The lobes are large
and lie well away from the centre. The split is now taken at the falling crossing
nearest the q = qb diagonal, which leaves both lobes whole. A simulated sf
butterfly under mismatch is kept as a test case and checked against a brute-force
square search.
