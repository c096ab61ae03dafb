# Output common mode 20 mV below vcm in the whole circuit

The first startup run of the whole circuit at tt (`signoff sim benches/whole/reeve_whole.toml startup
--corner tt`) settled the output common mode at 0.879 to 0.885 V and read 20.87 mV below vcm at the first
strobe, against the 20 mV row. The block benches never showed it, because they set cmc through a bench
source at the balance point.

## Cause

The switched-capacitor CMFB holds the output common mode minus cmc at vcm minus vbn, so the output sits
at vcm only if the OTA's current balance needs cmc equal to vbn. The output sinks were sized for 120 uA
of folding branch current, 60 uA fixed and 60 uA under CMFB, but the branch carries about 100 uA. A scratch
DC deck of the OTA and bias with both outputs held at 0.9 V found the balance at cmc 21.9 mV below vbn at
tt, 20.8 mV at ss and 22.5 mV at ff (27 C, 1.8 V).

## Fix

The fixed sinks went from six 8/2 units to four, so the CMFB-controlled half carries a little more than
its 60 uA at balance. The same DC deck then gives cmc 2.2 to 9.3 mV above vbn over tt, ss and ff at -20 and
85 C and 1.62 and 1.98 V, so the output common mode sits that much above vcm. ota_loop at the four corners
after the change: pm_deg 72.96 to 76.74, cm_pm_deg 85.50 to 86.54, dc_gain_db 66.27 at ss_cold (was
66.86); ota_settle at tt 56.03 ns.
