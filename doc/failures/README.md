# Design failures

One note per design failure met while building xo16m, each with its cause and its fix or plan. Every figure in these notes comes from simulations of the schematic with estimated wire loads, except in the notes on a drawn block, which come from its layout and its sign-off runs. The behavioural model does not exist yet. Each note names the bench or run that gave its figures.
