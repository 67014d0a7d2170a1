Replica wordline load out of date
=================================

Design
------

tools/make_array.py types out ip/array.sp from the bitcell. It loads rwla and rwlb with 32 gates of
the cell's access device each, reading their width from ip/bitcell.sp, so that the replica wordlines
rise like a data wordline.

Failure
-------

The committed array loaded the replica wordlines with 0.42 um gates while the cell's access devices
were 0.55 um, so the replica wordlines were lighter than the data wordlines that they stand for.
The sign-off's comparison of the committed array with a freshly built one failed for a second
reason too: the generator wrote its own output path into the file's header, so the two copies could
never agree.

Cause and fix
-------------

The array had been typed out before the access device was widened and not typed out again. The
header now names ``make generate``, the build of the fresh copy depends on ip/bitcell.sp as well as
on the generator, and ip/array.sp was typed out again.
