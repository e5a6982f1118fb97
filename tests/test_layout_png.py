# ------------------------------------------------------------
# test_layout_png.py  tests of the layout picture script
# ------------------------------------------------------------
import struct
import sys
import zlib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import layout_png  # noqa: E402


def chunk(kind, body):
    return (struct.pack(">I", len(body)) + kind + body
            + struct.pack(">I", zlib.crc32(kind + body) & 0xFFFFFFFF))


def tiny_png(path):
    header = struct.pack(">IIBBBBB", 1, 1, 8, 0, 0, 0, 0)
    pixels = zlib.compress(b"\0\0")
    path.write_bytes(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header)
                     + chunk(b"IDAT", pixels) + chunk(b"IEND", b""))


def chunks(data):
    position, found = 8, []
    while position < len(data):
        length = struct.unpack(">I", data[position:position + 4])[0]
        kind = data[position + 4:position + 8]
        body = data[position + 8:position + 8 + length]
        crc = struct.unpack(">I", data[position + 8 + length:position + 12 + length])[0]
        assert crc == zlib.crc32(kind + body) & 0xFFFFFFFF
        found.append((kind, body))
        position += 12 + length
    return found


def test_text_chunk_follows_header(tmp_path):
    path = tmp_path / "a.png"
    tiny_png(path)
    layout_png.add_text_chunk(path, "Software", "made here")
    found = chunks(path.read_bytes())
    assert [kind for kind, _ in found] == [b"IHDR", b"tEXt", b"IDAT", b"IEND"]
    assert found[1][1] == b"Software\0made here"


def test_not_a_png_fails(tmp_path):
    path = tmp_path / "a.png"
    path.write_bytes(b"GIF89a")
    with pytest.raises(SystemExit):
        layout_png.add_text_chunk(path, "Software", "x")


def test_missing_gds_fails(tmp_path):
    lyp = tmp_path / "kit.lyp"
    lyp.write_text("<layer-properties/>")
    with pytest.raises(SystemExit, match="no"):
        layout_png.main([str(tmp_path / "none.gds"), "tia_core",
                         str(tmp_path / "out.png"), "--lyp", str(lyp)])
