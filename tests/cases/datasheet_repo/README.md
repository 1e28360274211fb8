# made-up README for doc/datasheet.py's tests

## Block diagram

    REF --> pfd --> lpf --> VCTRL

## Results

| pfd.area_um2, um2 | | 600.0 | - | - | layout (30.00 x 20.00 um) |
