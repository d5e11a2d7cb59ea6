# EXTBlock over rppd

import sys
import klayout.db as db

source, target = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(source)
psd = layout.layer(14, 0)
salblock = layout.layer(28, 0)
extblock = layout.layer(111, 0)

# Cover each resistor cell's pSD and SalBlock, as the kit's own rppd has it
count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    region = db.Region(cell.shapes(psd)) + db.Region(cell.shapes(salblock))
    cell.shapes(extblock).insert(region.merged())
    count += 1
print(f"extblock: covered {count} rppd cell(s) in {source}")
if count == 0:
    sys.exit("extblock: no rppd cell found")

layout.write(target)
print(f"extblock: wrote {target}")
