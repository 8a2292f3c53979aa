MIM capacitors of the loop at the corner
* benches/model_blocks.py adds one instance of each capacitor of cells/gardelta.spice with its AC source
.end
