# Schematic picture

import pya

# Render the SVG with KLayout's Qt, because ImageMagick's own SVG reader
# fails on some of xschem's files; svg and png come from klayout -rd
renderer = pya.QSvgRenderer(svg)
if not renderer.isValid():
    raise RuntimeError("cannot read " + svg)
size = renderer.defaultSize()
image = pya.QImage(size.width, size.height, pya.QImage.Format_RGB32)
image.fill(0)
painter = pya.QPainter(image)
renderer.render(painter)
painter.end()

# Keep the file small with an indexed palette
if not image.convertToFormat(pya.QImage.Format_Indexed8).save(png):
    raise RuntimeError("cannot write " + png)
print("rendered", png)
