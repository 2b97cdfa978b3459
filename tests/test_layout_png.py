import os
import subprocess
import sys

import pytest

SCRIPTS = os.path.join(os.path.dirname(__file__), '..', 'scripts')
sys.path.insert(0, SCRIPTS)
import layout_png


def test_missing_gds_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        layout_png.draw(str(tmp_path / 'absent.gds'), str(tmp_path / 'absent.png'))
    assert not (tmp_path / 'absent.png').exists()


def test_missing_cell_exits_nonzero():
    result = subprocess.run([sys.executable, os.path.join(SCRIPTS, 'layout_png.py'), 'no_such_cell'],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert 'no layout' in result.stderr


def test_small_layout_drawn(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell('square')
    top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 2000, 1000))
    gds = str(tmp_path / 'square.gds')
    layout.write(gds)
    png = tmp_path / 'square.png'
    layout_png.draw(gds, str(png), 200, 120)
    assert png.read_bytes()[:8] == b'\x89PNG\r\n\x1a\n'
