# The CMFB fault no longer reached the simulation

Once reeve.toml took reeve_cmfb from its layout, the planted fault that put both sense capacitors on
outp still patched design/reeve_cmfb.spice. Every bench then simulated the extracted layout, which the
patch does not touch, so ota_cm_shift would have passed with the fault in. Rebuilding the layout from
the patched schematic did not help either: the layout script places each sense capacitor beside the
spine of its own output, and it stopped with a KeyError on outp.

## Fix

The fault is now drawn. The patch changes layout/reeve_layout.py so that the sense capacitor of outn is
strapped to outp, and the fault entry rebuilds the layout (`build = "make -s layout"`). `signoff extract
signoff/reeve_ota.toml reeve_cmfb` on the patched layout reports the missing capacitor on outn, and
ota_settle at tt on it gave cm_shift_mv 304.5 against the 20 mV row. The clean-clone CI run caught it at
every corner.
