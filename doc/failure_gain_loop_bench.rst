Gain-loop margin read through a shared bias
===========================================

The first gain-loop margin bench ran Middlebrook's double injection on two
copies of the loop, one with voltage injection at VCTRL and one with
current injection, and both copies shared one bias tree and one pair of
reference resistors. It read 56 to 71 degrees at typ with crossovers of
0.33 to 2.7 MHz.

Failure
-------

Middlebrook's formula assumes that each copy sees only its own injection.
Through the shared bias lines and references, each copy also saw the
other's, and the result depended on that coupling: at 40 mVpp the same two
copies gave a 1.81 MHz crossover with a shared bias and 5.33 MHz with a
bias tree each (``signoff sim ... --corner typ``, schematic, one level
alone).

Fix
---

Every copy in ``benches/stability.sp`` now has its own ``harlev_bias``, its
own 10 uA source and its own reference resistors, and the seven levels are
read from one AC run, which also cut the bench from about 3.4 to
1.8 minutes at typ. At typ the gain loop reads 86.9 to 89.6 degrees with
crossovers of 0.47 MHz (630 mVpp) to 6.9 MHz (100 mVpp). The lowest slope
of the gain law still crosses above the 0.5 MHz that the settling budget
needs everywhere but at 630 mVpp, where 0.47 MHz was read; the ``steps``
rows judge the settling itself.
