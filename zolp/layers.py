# ------------------------------------------------------------------------------
# layers.py  GDS layer numbers of the SG13G2 kit
# ------------------------------------------------------------------------------

# Drawing layers, (layer, datatype) as in the kit's layer map
ACTIV        = (1, 0)
GATPOLY      = (5, 0)
CONT         = (6, 0)
METAL1       = (8, 0)
METAL1_PIN   = (8, 2)
METAL1_TEXT  = (8, 25)
PSD          = (14, 0)
VIA1         = (19, 0)
METAL2       = (10, 0)
METAL2_PIN   = (10, 2)
METAL2_TEXT  = (10, 25)
NWELL        = (31, 0)
THICKGATEOX  = (44, 0)
PRBOUNDARY   = (189, 4)
