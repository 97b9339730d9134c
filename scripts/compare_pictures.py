# Pixel comparison of drawn and committed pictures

import os
import struct
import sys
import zlib

try:
    import klayout.lay as lay
except ImportError as error:
    sys.exit(f"compare: no KLayout module in {sys.executable}: {error}")


SIGNATURE = b"\x89PNG\r\n\x1a\n"


# Walk the chunks of a PNG and inflate its image data before KLayout reads it. On a truncated
# file the module 0.30.12 crashes and 0.30.8 returns an empty picture without an error.
def damage(path):
    with open(path, "rb") as stream:
        data = stream.read()
    if not data.startswith(SIGNATURE):
        return "not a PNG"
    position = len(SIGNATURE)
    names = []
    image = zlib.decompressobj()
    while position < len(data) and b"IEND" not in names:
        if position + 12 > len(data):
            return "truncated between chunks"
        length, name = struct.unpack(">I4s", data[position:position + 8])
        name_text = name.decode("latin-1")
        end = position + 12 + length
        if end > len(data):
            return f"truncated in its {name_text} chunk"
        body = data[position + 8:end - 4]
        if zlib.crc32(name + body) != struct.unpack(">I", data[end - 4:end])[0]:
            return f"wrong checksum of its {name_text} chunk"
        if name == b"IDAT":
            try:
                image.decompress(body)
            except zlib.error as error:
                return f"garbled image data, {error}"
        names.append(name)
        position = end
    if not names or names[0] != b"IHDR":
        return "no IHDR chunk first"
    if names[-1] != b"IEND":
        return "truncated before its IEND chunk"
    if not image.eof:
        return "image data ends early"
    return None


def read(path):
    try:
        problem = damage(path)
    except OSError as error:
        return None, str(error)
    if problem is not None:
        return None, problem
    try:
        picture = lay.PixelBuffer.read_png(path)
    except RuntimeError as error:
        return None, str(error)
    if picture.width() == 0 or picture.height() == 0:
        return None, "KLayout read no pixels"
    return picture, None


# Channels of a pixel, blue first
def channels(value):
    return [(value >> shift) & 255 for shift in (0, 8, 16, 24)]


# Whether each channel of a pixel lies within the tolerance of the range of that channel over the
# other picture's pixels up to shift pixels away. An antialiased curve that moves by less than a
# pixel changes its edge pixels to values between its colour and the background's, which the
# range of the neighbours holds.
def near(value, other, x, y, shift, tolerance):
    low = [255] * 4
    high = [0] * 4
    for ny in range(max(0, y - shift), min(other.height(), y + shift + 1)):
        for nx in range(max(0, x - shift), min(other.width(), x + shift + 1)):
            for k, level in enumerate(channels(other.pixel(nx, ny))):
                low[k] = min(low[k], level)
                high[k] = max(high[k], level)
    return all(low[k] - tolerance <= level <= high[k] + tolerance for k, level in enumerate(channels(value)))


# Count the pixels whose channels differ by more than the tolerance from the other picture's
# pixel at the same place and, with a shift, from the range of its neighbours, both ways. Find
# the first, row by row, and the largest difference of any channel at the same place. Only a
# failed comparison of equal pixels pays for this loop.
def differences(drawn, committed, tolerance, shift):
    count = 0
    first = None
    largest = 0
    for y in range(drawn.height()):
        for x in range(drawn.width()):
            a = drawn.pixel(x, y)
            b = committed.pixel(x, y)
            if a == b:
                continue
            step = max(abs(p - q) for p, q in zip(channels(a), channels(b)))
            largest = max(largest, step)
            if step <= tolerance:
                continue
            if shift and near(a, committed, x, y, shift, tolerance) and near(b, drawn, x, y, shift, tolerance):
                continue
            count += 1
            if first is None:
                first = (x, y)
    return count, first, largest


# Compare one picture and return its problem, or None when the pixels are equal, within the
# tolerance in every channel, or with a shift, within the range of their neighbours, all but at
# most the allowed count
def compare(name, drawn_folder, committed_folder, tolerance=0, shift=0, allowed=0):
    drawn_path = os.path.join(drawn_folder, name)
    committed_path = os.path.join(committed_folder, name)
    if not os.path.isfile(drawn_path):
        return f"{name} was not drawn, there is no {drawn_path}"
    if not os.path.isfile(committed_path):
        return f"{name} is not committed, there is no {committed_path}"

    drawn, error = read(drawn_path)
    if drawn is None:
        return f"{name} cannot be read from {drawn_path}: {error}"
    committed, error = read(committed_path)
    if committed is None:
        return f"{name} cannot be read from {committed_path}: {error}"

    size = f"{drawn.width()} x {drawn.height()} px"
    committed_size = f"{committed.width()} x {committed.height()} px"
    if size != committed_size:
        return f"{name} is {size}, the committed one {committed_size}"
    if drawn == committed:
        print(f"compare: {name}, {size}, pixels equal", flush=True)
        return None

    count, first, largest = differences(drawn, committed, tolerance, shift)
    if largest == 0:
        return f"{name} differs from the committed one in transparency, not in any pixel"
    neighbours = f" or of their neighbours up to {shift} pixel{'' if shift == 1 else 's'} away" if shift else ""
    beyond = f", {count} beyond them of the {allowed} allowed" if allowed else ""
    if count <= allowed:
        place = " in place" if shift else ""
        print(f"compare: {name}, {size}, pixels within {tolerance} levels{neighbours}{beyond}, the "
              f"largest difference{place} {largest}", flush=True)
        return None
    within = f" by more than {tolerance} levels" if tolerance else ""
    if shift:
        within += f", also from the neighbours up to {shift} pixel{'' if shift == 1 else 's'} away,"
    allowance = f", more than the {allowed} allowed" if allowed else ""
    return (f"{name} differs from the committed one{within} in {count} of {drawn.width() * drawn.height()} "
            f"pixels{allowance}, the first at x {first[0]}, y {first[1]}")


# Read the options before the folders, each a whole number within its bounds
def options(arguments):
    bounds = {"--tolerance": (255, "levels"), "--shift": (3, "pixels"), "--allow": (10000, "pixels")}
    values = {"--tolerance": 0, "--shift": 0, "--allow": 0}
    while arguments and arguments[0].startswith("--"):
        option = arguments[0]
        if option not in bounds:
            sys.exit(f"compare: unknown option {option}; the options are --tolerance LEVELS, --shift PIXELS "
                     f"and --allow PIXELS")
        most, unit = bounds[option]
        value = arguments[1] if len(arguments) > 1 else None
        if value is None or not value.isdigit() or int(value) > most:
            sys.exit(f"compare: the {option[2:]} must be a whole number of {unit} from 0 to {most}, got "
                     f"{value if value is not None else 'nothing'}")
        values[option] = int(value)
        arguments = arguments[2:]
    return values["--tolerance"], values["--shift"], values["--allow"], arguments


def main(arguments):
    usage = ("compare: usage: compare_pictures.py [--tolerance LEVELS] [--shift PIXELS] [--allow PIXELS] "
             "DRAWN_FOLDER COMMITTED_FOLDER NAME.png ...")
    tolerance, shift, allowed, arguments = options(arguments)
    if len(arguments) < 3:
        sys.exit(usage)
    drawn_folder, committed_folder, names = arguments[0], arguments[1], arguments[2:]

    # Report every picture before the verdict
    failed = []
    for name in names:
        problem = compare(name, drawn_folder, committed_folder, tolerance, shift, allowed)
        if problem is not None:
            print(f"compare: {problem}", flush=True)
            failed.append(name)

    if failed:
        print(f"compare: failed on {len(failed)} of {len(names)}, {' '.join(failed)}. If the change is meant, "
              f"redraw them with make pictures or make tia-plots and commit them.")
        sys.exit(1)
    within = f"within {tolerance} levels" if tolerance else "equal"
    if shift:
        within = f"within {tolerance} levels of their own or their neighbours' up to {shift} pixel{'' if shift == 1 else 's'} away"
    if allowed:
        within += f", but for at most {allowed}"
    print(f"compare: {len(names)} picture{'' if len(names) == 1 else 's'}, all pixels {within}")


if __name__ == "__main__":
    main(sys.argv[1:])
