Layout runs after the OTA's output stage changed
================================================

When the OTA gained its zero resistors and much wider devices, the layout
script failed twice before the four cells passed DRC and LVS. Both were faults
of the script.

=================================== ================================================ ===============================================
Failure                             Cause                                            Fix
=================================== ================================================ ===============================================
``make layout`` stopped with        The compensation capacitors' top plates were     Each top plate now meets its zero resistor,
KeyError 'compn' in draw_ota        strapped to the spine of their top plate's net,  and the resistor's other end meets the
                                    which was the output until the resistors came    output's spine
                                    between them, and compn has no spine
licon.2 and li.5 in reeve_ota (114  Each contact of a strap was snapped to the 5 nm  The first contact of a strap is snapped, and
and 51 in the KLayout deck, the     grid on its own, so contacts 0.34 um apart came  the others follow at the exact pitch. The
same places in Magic's rules)       out 0.335 and 0.345 um apart in the 10 um        metal 1 contacts of a strap are placed the
                                    fingers of the input pair                        same way
=================================== ================================================ ===============================================

Both were found with ``signoff run signoff/reeve_ota.toml --only drc,lvs``.
The previous device sizes gave no such error in the same run.
