# Locked phase of the tripler's schematic at the lock bench's three fit points
# (input 0.4 % under, at and 0.4 % over the 10 GHz carrier) and the edges that
# its search found, copied from the search records of
# signoff sim signoff/tripler.toml lock --schematic --samples 0
# on the working tree of the commit that added this file. Phases in rad,
# offsets and edges in Hz at the input.

offsets = [-4e7, 0.0, 4e7]

[tt]
phases  = [6.08388, 6.28246, 6.399830]
edges   = [9.597e9, 10.277e9]

[slow]
phases  = [-0.114945, 0.0701439, 0.269795]
edges   = [9.517e9, 10.297e9]

[fast]
phases  = [6.00531, 6.14889, 6.28289]
edges   = [9.587e9, 10.297e9]
