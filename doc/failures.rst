Design failures
===============

Each entry gives the failure seen in simulation, its cause and the fix.

