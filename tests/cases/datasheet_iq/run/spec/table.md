| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| I path IF tone frequency, strongest line 1 to 100 MHz, transistor schematics | at least 9.9, at most 10.1 | 10 | MHz | tt | 10 | 10 | met |
| Q path IF tone frequency, strongest line 1 to 100 MHz, transistor schematics | at least 9.9, at most 10.1 | 10 | MHz | tt | 10 | 10 | met |
| I path conversion gain, differential IF voltage over RF port voltage, transistor schematics | at least 10 | 15.23 | dB | ss_hot | 15.23 | 17.12 | met |
| Q path conversion gain, differential IF voltage over RF port voltage, transistor schematics | at least 10 | 15.2 | dB | ss_hot | 15.2 | 17.1 | met |
| Image rejection, 403 MHz desired against 383 MHz image, ideal I + jQ combination, transistor schematics | at least 30 | 41.7 | dB | ss_cold | 41.7 | 47.2 | met |
| Image rejection, 403 MHz desired against 383 MHz image, ideal I + jQ combination, transistor schematics, with mismatch | at least 30 | 34.9 | dB | ss_cold sample 8 | 34.9 | 42.7 | met |
| Quiescent power including the 25 % LO gates and four followers, transistor schematics, with mismatch | at most 1.2 | 1.053 | mW | tt sample 8 | 1.025 | 1.053 | met |
| Input reflection S11, worst from 400 to 406 MHz over the four held switch states, transistor schematics with the front end's extracted C as wire loads | at most -8 | -9.6 | dB | ff_cold | -12.4 | -9.6 | met |
| Transconductor average current at -15 dBm input over quiescent, transistor schematics | at least 1.5 | 2.02 | x | ss_hot | 2.02 | 2.35 | met |
| Change of the desired tone's gain with a -22 dBm blocker 10 MHz above the carrier, larger of I and Q, magnitude, transistor schematics | at most 1 | 0.34 | dB | ss_hot | 0.12 | 0.34 | met |
| Change of the desired tone's gain with a -22 dBm blocker 10 MHz above the carrier, larger of I and Q, magnitude, transistor schematics, with mismatch | at most 1 | 0.42 | dB | ss_hot sample 8 | 0.35 | 0.42 | met |
