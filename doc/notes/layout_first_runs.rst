First runs of the OTA core layout
=================================

The first drawing of the four cells failed DRC and LVS in five places. Each
was a fault of the layout script, and the table gives its cause and its fix.

=================================== ================================================ ===============================================
Failure                             Cause                                            Fix
=================================== ================================================ ===============================================
LVS of reeve_cmfb: cmc, vcm and     Every net named as central got a spine on the    One net (cmc) sits on the axis, and vcm and
vref shorted                        axis, so the three spines were drawn on top of   vref get a spine on each side like the other
                                    each other                                       shared nets
via.1a and Magic's via1 width       Both corners of a via were snapped to the 5 nm   Contacts and vias are placed by snapping their
(0.155 um vias in reeve_ota)        grid on their own, so some came out 0.155 um     centre, then adding the exact half size
met1.2, li.3, licon.14 and poly.5   The row height left out the gap above the top    The row height counts that gap again
between rows of reeve_bias and      gate bar, so the next row's tap rail touched it
reeve_ota
LU.3 in reeve_tgate and reeve_cmfb  The 16 um PMOS of the switch had its only tap    A row taller than 12 um gets a second tap rail
                                    rail below it, more than 15 um from its top      above its top gate bar
capm.11 and capm.2b in reeve_ota    The outn and outp spines came down to 0.5 um of  Their metal 4 straps cross 1.6 um above the
                                    the compensation capacitors' bottom plates       plates, so metal 3 keeps 1.34 um from capm
=================================== ================================================ ===============================================

All five were found with ``signoff run signoff/reeve_ota.toml --only drc,lvs``
and ``signoff extract signoff/reeve_ota.toml CELL``.
