# Print a PNG's size and the share of non-white pixels in a 21 x 21 window round each probed point
import pya

image = pya.PixelBuffer.read_png(png)
print(image.width(), image.height())
for point in points.split(";"):
    x, y = (int(value) for value in point.split(","))
    window = [(i, j) for i in range(x - 10, x + 11) for j in range(y - 10, y + 11)]
    ink = sum(1 for i, j in window if image.pixel(i, j) & 0xffffff != 0xffffff)
    print(x, y, f"{ink / len(window):.3f}")
