# Behavioural deserializer gate syntax

The behavioural deserializer's divide-by-four used `d_xor` with two plain input nodes, and ngspice
stopped with "Missing [, an array connection was expected". XSPICE gates with several inputs take
them as an array.

The gate is now written `aq1x [q1 q0] t1 deserializer_xor`.
