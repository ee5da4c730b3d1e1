# alpha: placement report

Stand-in array with an n-well, for the floorplan's tests; the reader's two rows alone.

| item | value |
|---|---|
| outline | 10.000 um x 4.000 um |
| n-well to outline | 0.300 um on every side |
