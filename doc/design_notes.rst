Design notes
============

Each entry records a failure met while designing, its cause and the fix.
Figures name the bench and corner that produced them.

