# Capacitance beside VOUT

## Failure

Logic beside the rail brings capacitance of its own, and the datasheet allowed 0.5 nF,
measured at tt only. With 0.5 nF the margin was 40.4 degrees (eco) and 39.6 degrees
(full) at ff_hot and 35.3 degrees (full) at fs, 125 C (loop bench on the schematic).

The worst case is full mode at its least load. There the pass device's transconductance
is about 1 mS, so the output pole sits at gm/(2 pi C), 0.8 MHz with the 200 pF on chip
and 0.13 MHz with 1 nF more, while the loop crosses over at 1 to 1.5 MHz on the 40 uA
tail. The nulling resistor puts the zero on the output pole for one capacitance only
(Rz gm = 1 + C/Cc), and a larger Rz for a larger C lowers the pole that Rz forms with
the pass device's gate.

## Attempts

| Attempt | Change | Result over the sign-off corners and crossings, schematic |
|---|---|---|
| 1 | first design: Cc and Rz sized for 200 pF | 3.3 nF: 24.0 deg eco, 30.5 deg full at ff_hot (sign-off run of the first landing) |
| 2 | eco part floating in full mode, 11 pF feed-forward capacitor, Rz as 45 um | 0.3 nF: 47.1 deg full at ss, 125 C; 0.5 nF: 42.3 deg; 1 nF not run |
| 3 | Rz as 28 fingers of 1 um with a 0.1 uA floor, eco plate held at VOUT | 0.3 nF: 48.2 deg full at ff, 125 C, 1.62 V (crossings record); 0.5 nF: 43.7 deg; 1 nF: 38.0 deg; 3.3 nF: 29.5 deg full and 30.8 deg eco |
| 4 | amplifier tail that follows the load through the replica (note on the load-following tail; the drawn design) | 3.3 nF: at least 45 deg at every sign-off corner, over 30 mismatch samples and at the crossings (sign-off run, extracted core; crossings record, schematic) |

Rz widths from 25 to 60 um and Miller capacitors of 7 to 9 plates moved the margin
between the -40 C and 125 C corners but not past 45 degrees at 0.5 nF everywhere
(`signoff sim crossings/weyreg_crossings.toml loop --at cload=...`).

## Result

The fourth attempt is the change of architecture that the third one named: a tail that
follows the replica's current, so that the crossover falls with the output pole. Both
modes now hold 45 degrees from 0 to 3.3 nF beside VOUT, and the datasheet states that
range with the rule for sizing rail capacitance against a clocked load. 4.7 nF, the
project's aim beyond it, is printed as stretch rows pm_eco_rail_4n7 and pm_full_rail_4n7.
