# Varactor rules in the drawn tank_tune

## Cause

The kit's cap_var_lvt generator draws the n-well only 0.015 µm past the gate poly's end contacts, so every varactor failed varac.5 (0.15 µm) in Magic's full rules. Each varactor also had its own well, 1.0 µm from its twin's, against the 1.27 µm of nwell.2a. Magic's full rules further flag licon.16 on the gate region of every varactor, because the deck counts varactor diffusion as a tap. A cap_var_lvt drawn alone with the generator's defaults shows the same licon.16 error.

## Fix

The script draws the varactors without the generator's guard ring and paints an n-well 2.75 µm each side of the centre, which clears varac.5. The two varactors of a pair have one well net, so their wells are painted as one. licon.16 is not fixed: no contact can sit under the gate poly, and the KLayout deck passes the same layout. It stays listed as a miss of tank_tune's DRC.
