# Design failures

One note per design failure met while building xo16m, each with its cause and its fix or plan. Each note names the bench or run that gave its figures and says whether they come from schematics with estimated wire loads or from extracted layouts. Notes written before a block was drawn give schematic figures.
