"""Power stage layout plot."""

import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit('usage: plot.py IN.gds OUT.png')
    source, target = sys.argv[1:]
    if not os.path.exists(source):
        sys.exit(f'plot.py: no layout at {source}; run make layout first')
    properties = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'sky130A/libs.tech/klayout/tech/sky130A.lyp')

    # draw the top cell with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(source)
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, 900, 700)
    print(f'plot.py: wrote {target}')


if __name__ == '__main__':
    main()
