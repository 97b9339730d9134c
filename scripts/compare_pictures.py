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


# Count the pixels whose channels differ by more than the tolerance, find the first, row by row,
# and the largest difference of any channel. Only a failed comparison of equal pixels pays for
# this loop.
def differences(drawn, committed, tolerance):
    count = 0
    first = None
    largest = 0
    for y in range(drawn.height()):
        for x in range(drawn.width()):
            a = drawn.pixel(x, y)
            b = committed.pixel(x, y)
            if a == b:
                continue
            step = max(abs(((a >> shift) & 255) - ((b >> shift) & 255)) for shift in (0, 8, 16, 24))
            largest = max(largest, step)
            if step > tolerance:
                count += 1
                if first is None:
                    first = (x, y)
    return count, first, largest


# Compare one picture and return its problem, or None when the pixels are equal or within the
# tolerance in every channel
def compare(name, drawn_folder, committed_folder, tolerance=0):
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

    count, first, largest = differences(drawn, committed, tolerance)
    if largest == 0:
        return f"{name} differs from the committed one in transparency, not in any pixel"
    if count == 0:
        print(f"compare: {name}, {size}, pixels within {tolerance} levels, the largest difference "
              f"{largest}", flush=True)
        return None
    within = f" by more than {tolerance} levels" if tolerance else ""
    return (f"{name} differs from the committed one{within} in {count} of {drawn.width() * drawn.height()} "
            f"pixels, the first at x {first[0]}, y {first[1]}")


def main(arguments):
    usage = "compare: usage: compare_pictures.py [--tolerance LEVELS] DRAWN_FOLDER COMMITTED_FOLDER NAME.png ..."
    tolerance = 0
    if arguments and arguments[0] == "--tolerance":
        if len(arguments) < 2 or not arguments[1].isdigit() or int(arguments[1]) > 255:
            sys.exit(f"compare: the tolerance must be a whole number of levels from 0 to 255, got "
                     f"{arguments[1] if len(arguments) > 1 else 'nothing'}")
        tolerance = int(arguments[1])
        arguments = arguments[2:]
    if len(arguments) < 3:
        sys.exit(usage)
    drawn_folder, committed_folder, names = arguments[0], arguments[1], arguments[2:]

    # Report every picture before the verdict
    failed = []
    for name in names:
        problem = compare(name, drawn_folder, committed_folder, tolerance)
        if problem is not None:
            print(f"compare: {problem}", flush=True)
            failed.append(name)

    if failed:
        print(f"compare: failed on {len(failed)} of {len(names)}, {' '.join(failed)}. If the change is meant, "
              f"redraw them with make pictures or make tia-plots and commit them.")
        sys.exit(1)
    print(f"compare: {len(names)} picture{'' if len(names) == 1 else 's'}, all pixels "
          f"{'within ' + str(tolerance) + ' levels' if tolerance else 'equal'}")


if __name__ == "__main__":
    main(sys.argv[1:])
