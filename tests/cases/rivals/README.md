# Rival cases

| File | What it is |
|---|---|
| dice_no_x2.spice | cells/sky130/dice.spice with the data node x2 renamed x2n, which every bench must refuse; written by `.venv/bin/python tests/cases/rivals/generate.py` from the project root |
| no_blb_access.spice | a kit-neutral dice with its a1 and a3 access devices left out, so no access device reaches blb; written directly |
