# Power report read zero in a session with several corners

## Failure
The idle power estimate was first read in one openroad session holding the slow, fast and typical Liberty as
three scenes. The first `report_power -scene` gave a plausible total, but every later call in the same session,
for any scene, printed zero in every group. The typical scene's leakage also came out twice that of a session
with the typical Liberty alone (72 nW against 36 nW).

## Fix
The script reads power in a session of its own with only the typical Liberty, and times the slow and fast corners
in one session each. A total that is zero, negative or missing fails the bench, so the empty report cannot pass
as an idle power of zero.
