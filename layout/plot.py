"""Power stage layout plot."""

import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit('usage: plot.py IN.gds OUT.png [CELL]')
    source, target = sys.argv[1:3]
    if not os.path.exists(source):
        sys.exit(f'plot.py: no layout at {source}; run make layout first')
    properties = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'sky130A/libs.tech/klayout/tech/sky130A.lyp')

    # draw the top cell with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(source)
    if os.path.exists(properties):
        view.load_layer_props(properties)
    if len(sys.argv) == 4:
        names = [cell.name for cell in view.cellview(0).layout().each_cell()]
        if sys.argv[3] not in names:
            sys.exit(f'plot.py: no cell {sys.argv[3]} in {source}')
        view.cellview(0).cell_name = sys.argv[3]
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, 900, 700)
    print(f'plot.py: wrote {target}')


if __name__ == '__main__':
    main()
