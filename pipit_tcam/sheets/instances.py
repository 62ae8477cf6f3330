"""Rows of subcircuit symbols wired to their neighbours, for the arrays and rows."""

GAP = 240
JOG = 30
PORT_ROWS = 12


def side(where, point):
    xs = [px for px, _ in where.values()]
    return "right" if point[0] == max(xs) else "left" if point[0] == min(xs) else "other"


def instance_row(sheet, row, pins, internal, y=0):
    """Place (name, cell, nets, flipped) left to right at height y and wire the nets in
    `internal`: facing pins of neighbours in a Z through the gap between them, and a pin
    on the far side of its neighbour (a feed-through) over the top to that neighbour's
    own wire.  Returns (name, pin positions, nets) of each instance."""
    x, placed = 0, []
    for name, cell, nets, flipped in row:
        offsets = [dx if not flipped else -dx for dx, _ in pins[cell].values()]
        x -= min(offsets)
        placed.append((name, sheet.instance(f"{cell}.sym", name, x, y, pins[cell], nets, flip=flipped), nets))
        x += max(offsets) + GAP

    named, corners, done = set(), {}, set()
    for index, ((_, left, left_nets), (_, right, right_nets)) in enumerate(zip(placed, placed[1:])):
        joins = [(net, left[pin], right[other], pin, other) for pin, net in left_nets.items() if net in internal
                 for other, also in right_nets.items() if also == net
                 and side(left, left[pin]) == "right" and side(right, right[other]) == "left"]
        for slot, (net, start, end, pin, other) in enumerate(sorted(joins, key=lambda join: join[1][1])):
            middle = start[0] + JOG * (slot + 1)
            if start[1] == end[1]:
                sheet.wire(net, start, end)
            else:
                sheet.wire(net, start, (middle, start[1]), (middle, end[1]), end)
            corners[(net, index)] = (middle, start[1])
            done |= {(index, pin), (index + 1, other)}
            if net not in named:
                sheet.name_net(net, middle, start[1])
                named.add(net)
    top = min(py for _, where, _ in placed for _, py in where.values()) - 4 * JOG
    for index, ((_, left, left_nets), (_, right, right_nets)) in enumerate(zip(placed, placed[1:])):
        overs = [(net, left[pin], pin, other) for pin, net in left_nets.items() if net in internal
                 for other, also in right_nets.items() if also == net
                 and side(left, left[pin]) == "right" and side(right, right[other]) == "right"]
        for slot, (net, start, pin, other) in enumerate(sorted(overs, key=lambda over: over[1][1])):
            if (net, index + 1) not in corners:
                raise ValueError(f"{net} passes over {placed[index + 1][0]} to nothing")
            landing = corners[(net, index + 1)]
            stub = start[0] + JOG // 3 * (slot + 1)
            track = top - JOG * (slot + 1)
            sheet.wire(net, start, (stub, start[1]), (stub, track), (landing[0], track), landing)
            done |= {(index, pin), (index + 1, other)}
    for index, (name, where, nets) in enumerate(placed):
        for pin, net in nets.items():
            if net in internal and (index, pin) not in done:
                raise ValueError(f"{name}.{pin} ({net}) is left unwired")
    return placed


def label_pins(sheet, placed, internal):
    """A label on every pin whose net is not wired: ports and nets that leave the sheet."""
    for _, where, nets in placed:
        centre_x = sum(point[0] for point in where.values()) / len(where)
        centre_y = sum(point[1] for point in where.values()) / len(where)
        top, bottom = min(point[1] for point in where.values()), max(point[1] for point in where.values())
        for pin, net in nets.items():
            if net in internal:
                continue
            px, py = where[pin]
            if py == top and py < centre_y and abs(px - centre_x) < abs(py - centre_y):
                sheet.label(net, px, py, rotation=1)
            elif py == bottom and py > centre_y and abs(px - centre_x) < abs(py - centre_y):
                sheet.label(net, px, py, rotation=3)
            else:
                sheet.label(net, px, py, flip=px > centre_x)


def port_columns(sheet, ports, right):
    """Port symbols for (net, direction) in columns of PORT_ROWS, ending at x = right,
    each joined to its net by a label."""
    columns = (len(ports) + PORT_ROWS - 1) // PORT_ROWS
    for index, (port, direction) in enumerate(ports):
        column, line = divmod(index, PORT_ROWS)
        x, y = right - 200 * (columns - column), -30 * (PORT_ROWS - 1) // 2 + 30 * line
        sheet.port(port, x, y, direction)
        sheet.wire(port, (x, y), (x + 40, y))
        sheet.label(port, x + 40, y, flip=True)
