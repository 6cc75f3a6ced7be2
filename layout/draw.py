"""Draws Restria's drawn cells into build/gds/, one module a cell."""
import buffer
import common
import dac
import feed
import gm
import input
import prescaler
import ring

CELLS = [ring, gm, feed, buffer, input, dac, prescaler]


def main():
    devices = common.generate([device for module in CELLS for device in module.DEVICES])
    common.OUT.mkdir(parents=True, exist_ok=True)
    for module in CELLS:
        cell = module.draw(devices)
        common.write(cell, {name: devices[name] for name, _, _ in module.DEVICES})


if __name__ == "__main__":
    main()
