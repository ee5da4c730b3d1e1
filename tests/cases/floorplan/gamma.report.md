# gamma: placement report

Stand-in array without an n-well, for the floorplan's tests; the reader's two rows alone.

| item | value |
|---|---|
| outline | 12.000 um x 6.000 um |
| n-well to outline | no n-well |
