import os
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), '..')
LAYER_PROPERTIES = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'sky130A', 'libs.tech', 'klayout',
                                'tech', 'sky130A.lyp')


def draw(gds, png, width=900, height=560):
    if not os.path.isfile(gds):
        raise FileNotFoundError('no layout at %s' % gds)
    # pya inside klayout -zz -r, the klayout module under a plain Python
    try:
        import pya as lay
    except ImportError:
        import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds)
    if os.path.isfile(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.set_config('text-visible', 'false')
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


def main(arguments):
    if len(arguments) != 1:
        sys.exit('usage: layout_png.py CELL')
    cell = arguments[0]
    gds = os.path.join(ROOT, 'build', cell + '.gds')
    png = os.path.join(ROOT, 'doc', cell + '_layout.png')
    try:
        draw(gds, png)
    except (OSError, RuntimeError) as error:
        sys.exit('layout_png: %s' % error)


if __name__ == '__main__':
    main(sys.argv[1:])
