.. ------------------------------------------------------------
.. failures.rst  design failures met, with cause and fix
.. ------------------------------------------------------------

==========================
puffin-tia design failures
==========================

Each entry gives the block, what failed, its cause and the fix. Entries
are kept after the fix so that the same slip is not made twice.

