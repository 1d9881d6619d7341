<!-- written by make wireload -->

# Wire loads

Every wire load is doubled.

| Figure | Corner | wirescale 1 | wirescale 2 |
|---|---|---|---|
| eye_height_mv | ss | 290.0 | 271.5 |

| Other | Table |
|---|---|
| not | taken |
