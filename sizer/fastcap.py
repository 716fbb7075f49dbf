import math
import re
import sys
import time

import numpy
import klayout.db as db

# Dielectrics under the lowest conductor are merged into one permittivity
# when that changes its area capacitance by less than this fraction.
REDUCTION_LIMIT = 1e-3

# Internal geometry is in half grid units, so that the centre line of a ring,
# halfway between two grid lines, stays on integer coordinates.
SCALE = 2

# GMRES relative residual of every solve
ITERATION_TOLERANCE = 1e-3

# FastCap2 places each panel in one cube of a uniform octree and expands the
# panels of a cube about its centre. With the automatic depth and panels several
# times larger than a cube, GMRES diverged or returned positive couplings. So no
# panel is larger than PANEL_LIMIT um, the depth makes a cube about half of
# that, and the expansion order is 8. Order 4 still gave a positive coupling of
# 3.5% of the largest self capacitance next to a via at level 3 of the review
# spiral, order 8 none, in agreement with one level less deep within 0.1%.
PANEL_LIMIT = 12.0
EXPANSION_ORDER = 8

# Largest positive coupling, as a fraction of the largest self capacitance,
# taken as noise rather than a failed solve. Next to the 18 um vias of a
# three-ring spiral 250 um across (w = 18, s = 2, d = 134 um), where a via
# meets its ring, level 0 gave 0.12%.
# Level 3 of the review spiral gave 3.5% with expansion order 4 and 1.3% with
# order 6.
COUPLING_LIMIT = 5e-3

# A via lies between its metals and has almost no capacitance to ground, so its
# row sum is noise of either sign; a row sum below -ROW_LIMIT of its self
# capacitance is taken as a failed solve. The vias of level 0 of a three-ring
# spiral 250 um across came to -0.7%.
ROW_LIMIT = 0.02

# The wedges of the planes cut ring corners that lie a grid step off their
# rays, which leaves slivers a few nm wide and up to 4,700 times as long.
# Panels thinner than SLIVER um are left out; the area they leave open is
# negligible.
SLIVER = 0.02


class Fault(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise Fault(f"{what} '{text}' is not a number")
    if not math.isfinite(value):
        raise Fault(f"{what} '{text}' is not a finite number")
    return value


# ITF

def read_itf(path):
    try:
        with open(path) as channel:
            lines = channel.read().split("\n")
    except OSError as error:
        raise Fault(f"cannot read the ITF {path}: {error.strerror}")
    layers = []
    for index, line in enumerate(lines, 1):
        text = line.strip()
        where = f"{path} line {index}"
        if text == "" or text.startswith("$"):
            continue
        if re.fullmatch(r"TECHNOLOGY\s*=\s*\S+", text):
            continue
        match = re.fullmatch(r"(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{([^{}]*)\}", text)
        if not match:
            raise Fault(f"{where}: unparsed line '{text}'")
        kind, name, body = match.groups()
        fields = {}
        for word in body.split():
            pair = re.fullmatch(r"(\w+)=(\S+)", word)
            if not pair:
                raise Fault(f"{where}: unparsed field '{word}' of {kind} {name}")
            if pair.group(1) in fields:
                raise Fault(f"{where}: {kind} {name} gives {pair.group(1)} twice")
            fields[pair.group(1)] = pair.group(2)
        layer = {"kind": kind, "name": name, "line": index}
        if kind in ("DIELECTRIC", "CONDUCTOR"):
            if "THICKNESS" not in fields:
                raise Fault(f"{where}: {kind} {name} has no THICKNESS")
            layer["thickness"] = number(fields["THICKNESS"], f"{where}: {kind} {name} THICKNESS")
            if layer["thickness"] <= 0:
                raise Fault(f"{where}: {kind} {name} THICKNESS must be positive")
        if kind == "DIELECTRIC":
            if "ER" not in fields:
                raise Fault(f"{where}: DIELECTRIC {name} has no ER")
            layer["er"] = number(fields["ER"], f"{where}: DIELECTRIC {name} ER")
            if layer["er"] < 1:
                raise Fault(f"{where}: DIELECTRIC {name} ER must be at least 1")
        if kind == "CONDUCTOR":
            layer["type"] = fields.get("LAYER_TYPE", "")
        if kind == "VIA":
            for key in ("FROM", "TO"):
                if key not in fields:
                    raise Fault(f"{where}: VIA {name} has no {key}")
            layer["from"] = fields["FROM"]
            layer["to"] = fields["TO"]
        layers.append(layer)
    return layers


class Stack:
    """Heights in um above the substrate surface, the base of the diffusion conductor."""

    def __init__(self, path, used):
        layers = read_itf(path)
        stacked = [layer for layer in layers if layer["kind"] != "VIA"]
        diffusion = [i for i, layer in enumerate(stacked)
                     if layer["kind"] == "CONDUCTOR" and layer["type"] == "DIFFUSION"]
        if len(diffusion) != 1:
            raise Fault(f"{path}: {len(diffusion)} CONDUCTOR with LAYER_TYPE=DIFFUSION, expected one as the substrate surface")

        # bottom-up from the substrate surface; the dielectrics listed under it lie in the substrate
        self.dielectrics = []
        self.conductors = {}
        z = 0.0
        for layer in reversed(stacked[:diffusion[0] + 1]):
            if layer["kind"] == "DIELECTRIC":
                self.dielectrics.append([layer["name"], z, z + layer["thickness"], layer["er"]])
                z += layer["thickness"]
            else:
                # embedded in the dielectric listed above it, lower face at its bottom
                if layer["name"] in self.conductors:
                    raise Fault(f"{path}: CONDUCTOR {layer['name']} is listed twice")
                self.conductors[layer["name"]] = (z, z + layer["thickness"])
        if not self.dielectrics:
            raise Fault(f"{path}: no DIELECTRIC above the substrate surface")
        self.top = z
        vias = [layer["name"] for layer in layers if layer["kind"] == "VIA"]
        for name in used:
            if name not in self.conductors and name not in vias:
                raise Fault(f"{path}: no CONDUCTOR or VIA {name}")
        self.vias = {}
        for layer in layers:
            if layer["kind"] != "VIA":
                continue
            for key in ("from", "to"):
                if layer[key] not in self.conductors:
                    raise Fault(f"{path}: VIA {layer['name']} joins {layer[key]}, which is no CONDUCTOR above the substrate")
            bottom = self.conductors[layer["from"]][1]
            top = self.conductors[layer["to"]][0]
            if top <= bottom:
                raise Fault(f"{path}: VIA {layer['name']} has no height between {layer['from']} and {layer['to']}")
            self.vias[layer["name"]] = (bottom, top)

        for name, (bottom, top) in self.conductors.items():
            if name in used and top > self.top:
                raise Fault(f"{path}: CONDUCTOR {name} reaches above the top dielectric")
        self.used = list(used)
        self.reduce()

    def range(self, name):
        return self.conductors[name] if name in self.conductors else self.vias[name]

    def er_real(self, z):
        for _, bottom, top, er in self.dielectrics:
            if bottom <= z < top:
                return er
        return self.dielectrics[-1][3]

    # series-capacitor permittivity of the real stack between 0 and z
    def effective(self, z):
        total = 0.0
        for _, bottom, top, er in self.dielectrics:
            low, high = bottom, min(top, z)
            if high > low:
                total += (high - low) / er
        return z / total

    # The dielectrics under the lowest conductor become one of the permittivity
    # just under it. In sg13g2_typ.itf that merges fox (0.4 um, ER 3.95) and
    # nitride (0.04 um, ER 6.5) into ER 4.1, which raises the area capacitance
    # under TopMetal2 by 0.0037% and under TopMetal1 by 0.0065%.
    def reduce(self):
        lowest = min(self.range(name)[0] for name in self.used)
        if lowest <= 0:
            raise Fault("a conductor of the problem lies at the substrate surface")
        merged = self.er_real(lowest - 1e-9)
        self.reduction = {}
        for name in self.used:
            bottom = self.range(name)[0]
            self.reduction[name] = (self.effective(bottom), merged)
        effect = merged / self.effective(lowest) - 1
        self.reduced_below = lowest if abs(effect) < REDUCTION_LIMIT else 0.0
        self.reduced_er = merged

        # permittivity profile after the reduction, equal neighbours joined
        profile = []
        if self.reduced_below > 0:
            profile.append([0.0, self.reduced_below, merged])
        for _, bottom, top, er in self.dielectrics:
            bottom = max(bottom, self.reduced_below)
            if top <= bottom:
                continue
            if profile and profile[-1][2] == er:
                profile[-1][1] = top
            else:
                profile.append([bottom, top, er])
        self.profile = profile
        self.interfaces = [(profile[i][1], profile[i][2], profile[i + 1][2]) for i in range(len(profile) - 1)]

    # the topmost dielectric extends upwards without end
    def er(self, z):
        for bottom, top, er in self.profile:
            if bottom <= z < top:
                return er
        return self.profile[-1][2]

    def figures(self):
        lines = []
        for index, (name, bottom, top, er) in enumerate(self.dielectrics, 1):
            lines.append((f"dielectric_{index}_{name}_bottom", bottom))
            lines.append((f"dielectric_{index}_{name}_top", top))
            lines.append((f"dielectric_{index}_{name}_er", er))
        for name in sorted(self.conductors, key=lambda item: self.conductors[item]):
            lines.append((f"{name}_bottom", self.conductors[name][0]))
            lines.append((f"{name}_top", self.conductors[name][1]))
        for name in sorted(self.vias):
            lines.append((f"{name}_bottom", self.vias[name][0]))
            lines.append((f"{name}_top", self.vias[name][1]))
        lines.append(("reduced_below", self.reduced_below))
        lines.append(("reduced_er", self.reduced_er))
        for name in self.used:
            effective, merged = self.reduction[name]
            lines.append((f"effective_er_{name}", effective))
            lines.append((f"reduction_{name}", merged / effective - 1))
        for index, (z, below, above) in enumerate(self.interfaces, 1):
            lines.append((f"interface_{index}_z", z))
            lines.append((f"interface_{index}_er_below", below))
            lines.append((f"interface_{index}_er_above", above))
        return lines


# input of the solver

def read_input(path):
    try:
        with open(path) as channel:
            lines = channel.read().split("\n")
    except OSError as error:
        raise Fault(f"cannot read the input {path}: {error.strerror}")
    problem = {"rings": {}, "polygons": [], "boxes": [], "leads": {}, "conductors": []}
    for index, line in enumerate(lines, 1):
        words = line.split()
        where = f"{path} line {index}"
        if not words or words[0].startswith("#"):
            continue
        key, values = words[0], words[1:]
        if key in ("itf", "grid", "level", "margin"):
            if len(values) != 1 or key in problem:
                raise Fault(f"{where}: '{key}' needs one value, given once")
            problem[key] = values[0] if key == "itf" else number(values[0], f"{where}: {key}")
        elif key == "ring":
            if len(values) != 5:
                raise Fault(f"{where}: a ring needs its number and in, out, c_in and c_out")
            ring = int(number(values[0], f"{where}: ring"))
            problem["rings"][ring] = [integer(value, where) for value in values[1:]]
        elif key in ("polygon", "conductor"):
            head = 1 if key == "polygon" else 2
            if len(values) < head + 6 or (len(values) - head) % 2:
                raise Fault(f"{where}: a {key} needs its {'layer' if head == 1 else 'name, layer'} and at least three points")
            points = [integer(value, where) for value in values[head:]]
            if key == "polygon":
                problem["polygons"].append((values[0], points))
            else:
                if not re.fullmatch(r"[A-Za-z]\w*", values[0]) or values[0] == "ground":
                    raise Fault(f"{where}: conductor name '{values[0]}' is not a word or is taken")
                problem["conductors"].append((values[0], values[1], points))
        elif key in ("box", "lead"):
            if len(values) != 5:
                raise Fault(f"{where}: a {key} needs a name and four coordinates")
            corners = [integer(value, where) for value in values[1:]]
            if key == "box":
                problem["boxes"].append((values[0], corners))
            else:
                if values[0] in problem["leads"]:
                    raise Fault(f"{where}: lead {values[0]} is given twice")
                problem["leads"][values[0]] = corners
        else:
            raise Fault(f"{where}: unparsed line '{line.strip()}'")
    for key in ("itf", "grid", "level", "margin"):
        if key not in problem:
            raise Fault(f"{path}: no '{key}' line")
    if problem["grid"] <= 0 or problem["margin"] <= 0:
        raise Fault(f"{path}: grid and margin must be positive")
    if problem["level"] < 0 or problem["level"] != int(problem["level"]) or problem["level"] > 12:
        raise Fault(f"{path}: level must be a whole number from 0 to 12")
    spiral = bool(problem["rings"] or problem["polygons"] or problem["boxes"] or problem["leads"])
    if spiral == bool(problem["conductors"]):
        raise Fault(f"{path}: give either a spiral (ring, polygon, box, lead) or conductors, not both or neither")
    problem["spiral"] = spiral
    return problem


def integer(text, where):
    if not re.fullmatch(r"-?\d+", text):
        raise Fault(f"{where}: '{text}' is not a whole number of grid units")
    return int(text) * SCALE


def polygon(points):
    return db.Polygon([db.Point(points[i], points[i + 1]) for i in range(0, len(points), 2)])


def region(*shapes):
    result = db.Region()
    for shape in shapes:
        result.insert(shape)
    result.merge()
    return result


# octagon of orthogonal radius r and diagonal constant c, corners counter-clockwise from
# the left end of the bottom side, so that side j has its outward normal at -90 + 45 j degrees
def corners(r, c):
    f = c - r
    return [(-f, -r), (f, -r), (r, -f), (r, f), (f, r), (-f, r), (-r, f), (-r, -f)]


def octagon(r, c):
    return db.Polygon([db.Point(x, y) for x, y in corners(r, c)])


def centroid(shapes):
    area = 0.0
    x = y = 0.0
    for item in shapes.each():
        for trapezoid in item.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            points = [(p.x, p.y) for p in trapezoid.each_point()]
            for i in range(len(points)):
                x0, y0 = points[i]
                x1, y1 = points[(i + 1) % len(points)]
                cross = x0 * y1 - x1 * y0
                area += cross
                x += (x0 + x1) * cross
                y += (y0 + y1) * cross
    if area == 0:
        raise Fault("an overlap between two pieces of the winding has no area")
    return (x / (3 * area), y / (3 * area))


# segments of the winding

class Segment:
    def __init__(self, kind, layers, start, length, label, frame=None):
        self.kind = kind
        self.layers = layers
        self.start = start
        self.length = length
        self.label = label
        self.frame = frame
        self.half = None

    @property
    def middle(self):
        return self.start + self.length / 2


def winding(problem, unit):
    rings = problem["rings"]
    count = len(rings)
    if sorted(rings) != list(range(1, count + 1)):
        raise Fault("the rings must be numbered 1 to nr_r from the inside")
    for layer, _ in problem["polygons"]:
        if layer not in ("TopMetal2", "TopMetal1"):
            raise Fault(f"polygon on {layer}, expected TopMetal2 or TopMetal1")
    for layer, _ in problem["boxes"]:
        if layer != "TopVia2":
            raise Fault(f"box on {layer}, expected TopVia2")
    if sorted(problem["leads"]) != ["LA", "LB"]:
        raise Fault("the leads must be LA and LB")

    # ring annuli and the quadrilateral of each side
    annuli = {}
    sides = {}
    centres = {}
    for k, (inner, outer, c_inner, c_outer) in rings.items():
        annuli[k] = region(octagon(outer, c_outer)) - region(octagon(inner, c_inner))
        a = corners(inner, c_inner)
        b = corners(outer, c_outer)
        sides[k] = [region(db.Polygon([db.Point(*a[j]), db.Point(*a[(j + 1) % 8]),
                                       db.Point(*b[(j + 1) % 8]), db.Point(*b[j])])) for j in range(8)]
        centres[k] = corners((inner + outer) // 2, (c_inner + c_outer) // 2)
        if (inner + outer) % 2 or (c_inner + c_outer) % 2:
            raise Fault(f"ring {k} has its centre line off the grid")

    # pieces: ring pieces, bridges, underpasses and vias
    pieces = []
    for layer, points in problem["polygons"]:
        shape = region(polygon(points))
        kind = "bridge" if layer == "TopMetal2" else "underpass"
        ring = None
        if layer == "TopMetal2":
            for k, annulus in annuli.items():
                if (shape - annulus).is_empty():
                    kind, ring = "ring", k
        pieces.append({"kind": kind, "layer": layer, "shape": shape, "ring": ring})
    for layer, (x0, y0, x1, y1) in problem["boxes"]:
        pieces.append({"kind": "via", "layer": layer, "shape": region(db.Box(x0, y0, x1, y1)), "ring": None})
    # The leads only mark the ends of the path. They are left out of the metal,
    # as the model's length leaves them out.
    leads = {name: region(db.Box(*box)) for name, box in problem["leads"].items()}

    # chain from LA to LB through touching pieces of one layer or a via and its metals
    def touching(a, b):
        if a["layer"] == b["layer"] or "TopVia2" in (a["layer"], b["layer"]):
            return not a["shape"].interacting(b["shape"]).is_empty()
        return False

    neighbours = [[j for j, other in enumerate(pieces) if j != i and touching(piece, other)]
                  for i, piece in enumerate(pieces)]
    ends = {}
    for name, lead in leads.items():
        found = [i for i, piece in enumerate(pieces)
                 if piece["layer"] == "TopMetal2" and not piece["shape"].interacting(lead).is_empty()]
        if len(found) != 1:
            raise Fault(f"lead {name} touches {len(found)} pieces of the winding, expected one")
        ends[name] = found[0]
    chain = [ends["LA"]]
    previous = None
    while chain[-1] != ends["LB"]:
        onward = [j for j in neighbours[chain[-1]] if j != previous]
        if len(onward) != 1 or onward[0] in chain:
            raise Fault(f"the winding branches or closes at piece {len(chain)} ({pieces[chain[-1]]['kind']}), so it is not one path from LA to LB")
        previous = chain[-1]
        chain.append(onward[0])
    if len(chain) != len(pieces):
        raise Fault(f"the path from LA to LB runs through {len(chain)} of {len(pieces)} pieces")
    for position, i in enumerate(chain):
        expected = (position > 0) + (position < len(chain) - 1)
        if len(neighbours[i]) != expected:
            raise Fault(f"piece {position + 1} of the path ({pieces[i]['kind']}) touches {len(neighbours[i])} others, expected {expected}")
    if pieces[chain[0]]["kind"] != "ring" or pieces[chain[-1]]["kind"] != "ring":
        raise Fault("the leads do not end on ring pieces")

    # centre line of each ring piece, walked from the end where the path enters it
    for position, i in enumerate(chain):
        piece = pieces[i]
        if piece["kind"] != "ring":
            continue
        before = leads["LA"] if position == 0 else pieces[chain[position - 1]]["shape"]
        entry_near = centroid(before & piece["shape"])
        line = centres[piece["ring"]]
        parts = []
        for j in range(8):
            edge = db.Edges(db.Edge(db.Point(*line[j]), db.Point(*line[(j + 1) % 8])))
            for inside in (edge & piece["shape"]).each():
                # keep the direction of the side
                p, q = (inside.p1, inside.p2)
                direction = (line[(j + 1) % 8][0] - line[j][0], line[(j + 1) % 8][1] - line[j][1])
                if (q.x - p.x) * direction[0] + (q.y - p.y) * direction[1] < 0:
                    p, q = q, p
                parts.append([j, (p.x, p.y), (q.x, q.y)])
        points = {}
        for part in parts:
            for point in part[1:]:
                points[point] = points.get(point, 0) + 1
        free = [point for point, seen in points.items() if seen == 1]
        if len(free) != 2:
            raise Fault(f"the centre line of a piece of ring {piece['ring']} is not one open path")
        start = min(free, key=lambda point: math.hypot(point[0] - entry_near[0], point[1] - entry_near[1]))
        walk = []
        at = start
        left = list(parts)
        while left:
            for part in left:
                if part[1] == at:
                    walk.append((part[0], part[1], part[2]))
                    at = part[2]
                    break
                if part[2] == at:
                    walk.append((part[0], part[2], part[1]))
                    at = part[1]
                    break
            else:
                raise Fault(f"the centre line of a piece of ring {piece['ring']} breaks")
            left.remove(part)
        piece["walk"] = walk
        piece["entry"] = walk[0][1]
        piece["exit"] = walk[-1][2]

    # segments with their path coordinates
    segments = []
    position = 0.0
    index = 0
    while index < len(chain):
        piece = pieces[chain[index]]
        if piece["kind"] == "ring":
            k = piece["ring"]
            for j, p, q in piece["walk"]:
                shape = piece["shape"] & sides[k][j]
                middle = ((p[0] + q[0]) / 2, (p[1] + q[1]) / 2)
                parts = [item for item in shape.each() if item.inside(db.Point(round(middle[0]), round(middle[1])))]
                if len(parts) != 1:
                    raise Fault(f"side {j} of ring {k} does not hold its centre line")
                length = math.hypot(q[0] - p[0], q[1] - p[1]) * unit
                segment = Segment("ring", {"TopMetal2": region(parts[0])}, position, length, f"ring {k} side {j}", frame=j)
                segment.line = (p, q)
                segment.ring = k
                segments.append(segment)
                position += length
            index += 1
            continue

        # a crossover runs between the exit of one ring piece and the entry of the next
        group = []
        while pieces[chain[index]]["kind"] != "ring":
            group.append(pieces[chain[index]])
            index += 1
        before = pieces[chain[index - len(group) - 1]]
        after = pieces[chain[index]]
        length = math.hypot(after["entry"][0] - before["exit"][0], after["entry"][1] - before["exit"][1]) * unit
        kinds = [item["kind"] for item in group]
        if kinds == ["bridge"]:
            shape = group[0]["shape"] - before["shape"] - after["shape"]
            segments.append(Segment("bridge", {"TopMetal2": shape}, position, length,
                                    f"bridge from ring {before['ring']} to ring {after['ring']}"))
        elif kinds == ["via", "underpass", "via"]:
            segments.append(Segment("via", {"TopVia2": group[0]["shape"]}, position, 0.0, f"via at ring {before['ring']}"))
            segments.append(Segment("underpass", {"TopMetal1": group[1]["shape"]}, position, length,
                                    f"underpass from ring {before['ring']} to ring {after['ring']}"))
            segments.append(Segment("via", {"TopVia2": group[2]["shape"]}, position + length, 0.0, f"via at ring {after['ring']}"))
        else:
            raise Fault(f"a crossover made of {' '.join(kinds)} is neither a bridge nor a via, underpass and via")
        position += length

    # the centre tap, at the middle of the path, cuts one side of the innermost ring in two
    total = position
    middle = total / 2
    found = [s for s in segments if s.start < middle < s.start + s.length]
    if len(found) != 1 or found[0].kind != "ring" or found[0].ring != 1:
        raise Fault("the middle of the path does not lie on a side of the innermost ring")
    segment = found[0]
    p, q = segment.line
    fraction = (middle - segment.start) / segment.length
    tap = (round(p[0] + fraction * (q[0] - p[0])), round(p[1] + fraction * (q[1] - p[1])))
    direction = (int(math.copysign(1, q[0] - p[0])) if q[0] != p[0] else 0,
                 int(math.copysign(1, q[1] - p[1])) if q[1] != p[1] else 0)
    reach = 10 ** 9
    normal = (-direction[1], direction[0])
    back = db.Polygon([db.Point(tap[0] + normal[0] * reach, tap[1] + normal[1] * reach),
                       db.Point(tap[0] - normal[0] * reach, tap[1] - normal[1] * reach),
                       db.Point(tap[0] - normal[0] * reach - direction[0] * reach, tap[1] - normal[1] * reach - direction[1] * reach),
                       db.Point(tap[0] + normal[0] * reach - direction[0] * reach, tap[1] + normal[1] * reach - direction[1] * reach)])
    shape = segment.layers["TopMetal2"]
    first = Segment("ring", {"TopMetal2": shape & region(back)}, segment.start, middle - segment.start,
                    segment.label + " to the centre tap", frame=segment.frame)
    second = Segment("ring", {"TopMetal2": shape - region(back)}, middle, segment.start + segment.length - middle,
                     segment.label + " from the centre tap", frame=segment.frame)
    for part in (first, second):
        part.ring = 1
        if part.layers["TopMetal2"].is_empty():
            raise Fault("the centre tap leaves one part of its side empty")
    at = segments.index(segment)
    segments[at:at + 1] = [first, second]
    for s in segments:
        s.half = "a" if s.middle < middle else "b"
    return segments, total


def plain(problem):
    conductors = {}
    for name, layer, points in problem["conductors"]:
        conductors.setdefault(name, []).append((layer, polygon(points)))
    segments = []
    for name, shapes in conductors.items():
        layers = {}
        for layer, shape in shapes:
            layers.setdefault(layer, db.Region()).insert(shape)
        for layer in layers:
            layers[layer].merge()
        segment = Segment("conductor", layers, 0.0, 0.0, name)
        segment.name = name
        segments.append(segment)
    return segments


# frames: frame k turns the direction at k times 45 degrees onto +x, exactly on integers,
# with a factor of sqrt(2) in the odd frames

def to_frame(x, y, k):
    for _ in range((k // 2) % 4):
        x, y = y, -x
    if k % 2:
        x, y = x + y, y - x
    return x, y


def from_frame(u, v, k):
    if k % 2:
        u, v = (u - v) / 2, (u + v) / 2
    for _ in range((k // 2) % 4):
        u, v = -v, u
    return u, v


def polygon_to_frame(item, k):
    hull = [db.Point(*to_frame(p.x, p.y, k)) for p in item.each_point_hull()]
    result = db.Polygon(hull)
    for h in range(item.holes()):
        result.insert_hole([db.Point(*to_frame(p.x, p.y, k)) for p in item.each_point_hole(h)])
    return result


def breaks(length, size, smallest):
    if length <= 0:
        return numpy.array([0.0, max(length, 0.0)])
    count = int(min(max(4 * length / smallest, 16), 20000))
    xs = numpy.linspace(0.0, length, count + 1)
    density = 1.0 / size(xs)
    cumulative = numpy.concatenate([[0.0], numpy.cumsum((density[1:] + density[:-1]) / 2 * numpy.diff(xs))])
    pieces = max(1, int(math.ceil(cumulative[-1] - 1e-6)))
    return numpy.interp(numpy.linspace(0.0, cumulative[-1], pieces + 1), cumulative, xs)


# area over the longest side
def thin(points):
    area = 0.0
    longest = 0.0
    for i in range(len(points)):
        x0, y0 = points[i]
        x1, y1 = points[(i + 1) % len(points)]
        area += x0 * y1 - x1 * y0
        longest = max(longest, math.hypot(x1 - x0, y1 - y0))
    return abs(area) / 2 / longest


class Mesher:
    """Panels graded toward the edges where the charge density peaks, sizes in um."""

    def __init__(self, level, unit):
        factor = 2.0 ** (-level / 2.0)
        self.unit = unit
        self.edge = 1.0 * factor
        self.growth = 1.0
        self.across = 4.0 * factor
        self.along = min(12.0 * factor, PANEL_LIMIT)
        self.end = 1.5 * factor
        self.far = PANEL_LIMIT
        self.height = 1.5 * factor
        self.factor = factor

    def spec(self):
        return [("mesh_edge", self.edge), ("mesh_across", self.across), ("mesh_along", self.along),
                ("mesh_end", self.end), ("mesh_far", self.far), ("mesh_height", self.height)]

    # 2D panels of a face region in frame k; lines are the physical edges that grade it
    def face(self, shape, k, lines, edge=None, across=None):
        edge = self.edge if edge is None else edge
        across = self.across if across is None else across
        scale = math.sqrt(2) if k % 2 else 1.0
        per_um = scale / self.unit
        physical = db.Edges()
        horizontal = []
        for e in lines:
            x0, y0 = to_frame(e[0], e[1], k)
            x1, y1 = to_frame(e[2], e[3], k)
            physical.insert(db.Edge(db.Point(x0, y0), db.Point(x1, y1)))
            if y0 == y1:
                horizontal.append((y0, min(x0, x1), max(x0, x1)))
        horizontal = numpy.array(horizontal, dtype=float).reshape(-1, 3)
        panels = []
        for item in shape.each():
            framed = polygon_to_frame(item, k)
            for trapezoid in framed.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                panels.extend(self.trapezoid(trapezoid, k, horizontal, physical, per_um, edge, across))
        return panels

    def trapezoid(self, trapezoid, k, horizontal, physical, per_um, edge, across):
        points = [(p.x, p.y) for p in trapezoid.each_point()]
        ys = sorted(set(p[1] for p in points))
        if len(ys) != 2 or ys[1] - ys[0] < SLIVER * per_um:
            return []
        bottom, top = ys
        low = sorted(p[0] for p in points if p[1] == bottom)
        high = sorted(p[0] for p in points if p[1] == top)
        left = (low[0], high[0])
        right = (low[-1], high[-1])
        xmin, xmax = min(low[0], high[0]), max(low[-1], high[-1])

        # rows graded toward the physical lines beside this trapezoid
        near = horizontal[(horizontal[:, 1] <= xmax) & (horizontal[:, 2] >= xmin)] if len(horizontal) else horizontal
        lines = near[:, 0] if len(near) else numpy.array([])

        def distance(y):
            if not len(lines):
                return numpy.full_like(numpy.asarray(y, dtype=float), 1e12)
            return numpy.min(numpy.abs(numpy.asarray(y, dtype=float)[..., None] - lines), axis=-1) / per_um

        def row_size(offsets):
            return numpy.minimum(across, edge + self.growth * distance(bottom + offsets * per_um))

        rows = breaks((top - bottom) / per_um, row_size, edge) * per_um + bottom
        rows[-1] = top

        def side_physical(a, b):
            probe = db.Edges(db.Edge(db.Point(*a), db.Point(*b)))
            length = math.hypot(b[0] - a[0], b[1] - a[1])
            overlap = sum(e.length() for e in (probe & physical).each())
            return length > 0 and overlap > 0.5 * length

        left_physical = side_physical((left[0], bottom), (left[1], top))
        right_physical = side_physical((right[0], bottom), (right[1], top))

        panels = []
        for ya, yb in zip(rows[:-1], rows[1:]):
            ta = (ya - bottom) / (top - bottom)
            tb = (yb - bottom) / (top - bottom)
            la, lb = left[0] + ta * (left[1] - left[0]), left[0] + tb * (left[1] - left[0])
            ra, rb = right[0] + ta * (right[1] - right[0]), right[0] + tb * (right[1] - right[0])
            width = max(ra - la, rb - lb) / per_um
            if width <= 0:
                continue
            reach = float(distance((ya + yb) / 2)) - (yb - ya) / per_um / 2
            column = min(self.far, max(self.along, 2 * max(reach, 0.0)))
            end = min(column, max(self.end, 2 * max(reach, 0.0)))

            def column_size(x):
                gap = numpy.full_like(x, 1e12)
                if left_physical:
                    gap = numpy.minimum(gap, x)
                if right_physical:
                    gap = numpy.minimum(gap, width - x)
                return numpy.minimum(column, end + self.growth * gap)

            fractions = breaks(width, column_size, end) / width
            for fa, fb in zip(fractions[:-1], fractions[1:]):
                corners_ = [(la + fa * (ra - la), ya), (la + fb * (ra - la), ya),
                            (lb + fb * (rb - lb), yb), (lb + fa * (rb - lb), yb)]
                kept = []
                for point in corners_:
                    if not kept or math.hypot(point[0] - kept[-1][0], point[1] - kept[-1][1]) > 1e-6:
                        kept.append(point)
                if len(kept) > 3 and math.hypot(kept[0][0] - kept[-1][0], kept[0][1] - kept[-1][1]) <= 1e-6:
                    kept.pop()
                if len(kept) < 3 or thin(kept) < SLIVER * per_um:
                    continue
                panels.append([from_frame(u, v, k) for u, v in kept])
        return panels

    # vertical wall over one edge, graded toward its ends and toward its top and bottom
    def wall(self, edge, bottom, top):
        x0, y0, x1, y1 = edge
        length = math.hypot(x1 - x0, y1 - y0) * self.unit
        if length < SLIVER:
            return []
        fractions = breaks(length, lambda x: numpy.minimum(self.along, self.end + self.growth * numpy.minimum(x, length - x)),
                           self.end) / length
        heights = breaks(top - bottom, lambda z: numpy.minimum(self.height, self.edge / 2 + self.growth * numpy.minimum(z, top - bottom - z)),
                         self.edge / 2) + bottom
        panels = []
        for za, zb in zip(heights[:-1], heights[1:]):
            for fa, fb in zip(fractions[:-1], fractions[1:]):
                pa = (x0 + fa * (x1 - x0), y0 + fa * (y1 - y0))
                pb = (x0 + fb * (x1 - x0), y0 + fb * (y1 - y0))
                panels.append([(pa[0], pa[1], za), (pb[0], pb[1], za), (pb[0], pb[1], zb), (pa[0], pa[1], zb)])
        return panels


def edges_of(shape):
    return [(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in shape.edges().each()]


# frame in which most of the physical edge length lies horizontal
def best_frame(lines):
    weight = [0.0] * 4
    for x0, y0, x1, y1 in lines:
        for k in range(4):
            a = to_frame(x0, y0, k)
            b = to_frame(x1, y1, k)
            if a[1] == b[1]:
                weight[k] += math.hypot(x1 - x0, y1 - y0)
    return max(range(4), key=lambda k: (weight[k], -k))


def build(problem, stack, segments, mesher):
    unit = mesher.unit
    metre = unit * 1e-6
    layers = {}
    for segment in segments:
        for layer, shape in segment.layers.items():
            layers.setdefault(layer, db.Region()).insert(shape)
    for layer in layers:
        layers[layer].merge()
    outline = {layer: shape.edges() for layer, shape in layers.items()}
    vias = db.Region()
    for layer in layers:
        if layer in stack.vias:
            vias += layers[layer]
    vias.merge()
    interfaces = [z for z, _, _ in stack.interfaces]

    surfaces = []

    def add(name, panels, z, er):
        if panels:
            surfaces.append(("conductor", name, [[(x * metre, y * metre, z * 1e-6) for x, y in panel] for panel in panels], er, None))

    # conductor faces
    for segment in segments:
        for layer, shape in segment.layers.items():
            bottom, top = stack.range(layer)
            physical = edges_of(shape) if layer in stack.vias else \
                [(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in (shape.edges() & outline[layer]).each()]
            if layer not in stack.vias:
                k = segment.frame if segment.frame is not None else best_frame(physical)
                add(segment.name, mesher.face(shape, k, physical), top, stack.er(top + 1e-9))
                add(segment.name, mesher.face(shape - vias, k, physical), bottom, stack.er(bottom - 1e-9))
            for edge in physical:
                levels = [bottom] + [z for z in interfaces if bottom < z < top] + [top]
                for a, b in zip(levels[:-1], levels[1:]):
                    panels = mesher.wall(edge, a, b)
                    surfaces.append(("conductor", segment.name,
                                     [[(x * metre, y * metre, z * 1e-6) for x, y, z in panel] for panel in panels],
                                     stack.er((a + b) / 2), None))

    # planes: the dielectric interfaces and the ground plate, in eight wedges round the centre
    box = db.Region()
    for shape in layers.values():
        box += shape
    bbox = box.bbox()
    centre = ((bbox.left + bbox.right) // 2, (bbox.bottom + bbox.top) // 2)
    reach = max(bbox.width(), bbox.height()) // 2 + round(problem["margin"] / unit)
    square = region(db.Box(centre[0] - reach, centre[1] - reach, centre[0] + reach, centre[1] + reach))
    far = 4 * reach
    rays = []
    for j in range(8):
        angle = math.radians(-67.5 + 45 * j)
        rays.append(db.Point(centre[0] + round(far * math.cos(angle)), centre[1] + round(far * math.sin(angle))))
    wedges = [region(db.Polygon([db.Point(*centre), rays[(j - 1) % 8], rays[j]])) & square for j in range(8)]
    all_edges = [edge for layer in layers for edge in
                 [(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in outline[layer].each()]]
    faces = sorted(set(z for layer in layers for z in stack.range(layer)))

    def plane(z):
        holes = db.Region()
        for layer, shape in layers.items():
            bottom, top = stack.range(layer)
            if bottom <= z <= top:
                holes += shape
        holes.merge()
        gap = min(abs(z - face) for face in faces)
        if gap == 0:
            lines = [edge for layer in layers for edge in
                     [(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in (outline[layer] & holes.edges()).each()]]
            edge, across = mesher.edge, mesher.far
        else:
            lines = all_edges
            edge, across = max(mesher.edge, 0.5 * gap * mesher.factor), mesher.far
        shape = square - holes
        panels = []
        for j in range(8):
            panels.extend(mesher.face(shape & wedges[j], j, lines, edge=edge, across=across))
        return [[(x * metre, y * metre, z * 1e-6) for x, y in panel] for panel in panels]

    surfaces.append(("conductor", "ground", plane(0.0), stack.er(1e-9), None))
    for z, below, above in stack.interfaces:
        surfaces.append(("dielectric", None, plane(z), above, (below, z)))
    return surfaces, reach * unit - (max(bbox.width(), bbox.height()) / 2) * unit, 2 * reach * unit


def depth(domain):
    return max(2, round(math.log2(domain / (PANEL_LIMIT / 2))))


def solve(surfaces, domain):
    import fastcap2
    problem = fastcap2.Problem(title="okanotch")
    problem.iter_tol = ITERATION_TOLERANCE
    problem.expansion_order = EXPANSION_ORDER
    problem.partitioning_depth = depth(domain)
    count = 0
    for kind, name, panels, er, dielectric in surfaces:
        surface = fastcap2.Surface(name=name) if name else fastcap2.Surface()
        for panel in panels:
            # Surface.add_tri of FastCap2 2.1 hands its triangle to _add_quad and fails,
            # so triangles go to the core method directly.
            if len(panel) == 3:
                surface._add_tri(*[tuple(point) for point in panel])
            else:
                surface.add_quad(*panel)
        count += len(panels)
        if kind == "conductor":
            problem.add(surface, group="G", outside_perm=er)
        else:
            below, z = dielectric
            problem.add(surface, kind=fastcap2.Problem.DIELEC, outside_perm=er, inside_perm=below,
                        r=(0.0, 0.0, (z - 1.0) * 1e-6), ref_point_inside=True)
    problem.skip_conductors = ["ground%G"]
    try:
        matrix = problem.solve()
    except Exception as error:
        raise Fault(f"FastCap2 failed: {error}")
    names = [name.split("%")[0] for name in problem.conductors()]
    return names, numpy.array(matrix, dtype=float), count


# figures from the Maxwell matrix under a linear voltage profile, v = 1 at LA and 0 at LB
def energy(halves, positions, length, matrix):
    matrix = (matrix + matrix.T) / 2
    count = len(halves)
    voltage = numpy.array([1 - p / length for p in positions])
    rows = matrix.sum(axis=1)
    a = numpy.array([half == "a" for half in halves])
    b = ~a
    mutual = -matrix.copy()
    numpy.fill_diagonal(mutual, 0.0)
    difference = voltage[:, None] - voltage[None, :]
    cs = float(numpy.sum(numpy.triu(mutual * difference ** 2, 1)))
    return {
        "cox_a": float(rows[a].sum()),
        "cox_b": float(rows[b].sum()),
        "cs": cs,
        "c_static": float(mutual[numpy.ix_(a, b)].sum()),
    }


# a Maxwell matrix that no field can give means that the solve went wrong
def check(matrix):
    if not numpy.all(numpy.isfinite(matrix)):
        raise Fault("FastCap2 returned a capacitance that is not finite")
    diagonal = numpy.diag(matrix)
    if numpy.any(diagonal <= 0):
        raise Fault("FastCap2 returned a self capacitance that is not positive")
    scale = float(diagonal.max())
    coupling = matrix - numpy.diag(diagonal)
    if coupling.max() > COUPLING_LIMIT * scale:
        raise Fault(f"FastCap2 returned a positive coupling of {coupling.max() / scale:.2g} of the largest self capacitance")
    rows = matrix.sum(axis=1)
    if numpy.any(rows < -ROW_LIMIT * diagonal):
        worst = int(numpy.argmin(rows / diagonal))
        raise Fault(f"FastCap2 returned a capacitance to ground of {rows[worst] / diagonal[worst]:.2g} of its self capacitance")
    return float(numpy.max(numpy.abs(matrix - matrix.T)) / scale)


def read_matrix(path):
    try:
        with open(path) as channel:
            lines = channel.read().split("\n")
    except OSError as error:
        raise Fault(f"cannot read the matrix {path}: {error.strerror}")
    length = None
    segments = []
    rows = {}
    for index, line in enumerate(lines, 1):
        words = line.split()
        where = f"{path} line {index}"
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "length" and len(words) == 2 and length is None:
            length = number(words[1], f"{where}: length")
        elif words[0] == "segment" and len(words) >= 4:
            if words[2] not in ("a", "b"):
                raise Fault(f"{where}: half '{words[2]}' is neither a nor b")
            segments.append((words[1], words[2], number(words[3], f"{where}: path coordinate")))
        elif words[0] == "row" and len(words) >= 3:
            rows[words[1]] = [number(value, f"{where}: capacitance") for value in words[2:]]
        else:
            raise Fault(f"{where}: unparsed line '{line.strip()}'")
    if length is None or length <= 0:
        raise Fault(f"{path}: no positive path length")
    names = [name for name, _, _ in segments]
    if len(set(names)) != len(names) or sorted(rows) != sorted(names):
        raise Fault(f"{path}: the rows do not match the segments one to one")
    for name in names:
        if len(rows[name]) != len(names):
            raise Fault(f"{path}: row {name} holds {len(rows[name])} values, expected {len(names)}")
    if not any(half == "a" for _, half, _ in segments) or not any(half == "b" for _, half, _ in segments):
        raise Fault(f"{path}: both halves need at least one segment")
    matrix = numpy.array([rows[name] for name in names])
    return [half for _, half, _ in segments], [p for _, _, p in segments], length, matrix


def write_lines(path, lines):
    text = ""
    for name, value in lines:
        if isinstance(value, int):
            text += f"{name} = {value}\n"
        else:
            text += f"{name} = {value:.9g}\n"
    with open(path, "w") as channel:
        channel.write(text)


def command_stack(arguments):
    if len(arguments) != 1:
        raise Fault("usage: fastcap.py stack ITF")
    stack = Stack(arguments[0], ["TopMetal2", "TopMetal1", "TopVia2"])
    for name, value in stack.figures():
        print(f"{name} = {value:.9g}")


def prepare(path):
    problem = read_input(path)
    unit = problem["grid"] / SCALE
    if problem["spiral"]:
        stack = Stack(problem["itf"], ["TopMetal2", "TopMetal1", "TopVia2"])
        segments, length = winding(problem, unit)
        for number_, segment in enumerate(segments, 1):
            segment.name = f"s{number_}"
    else:
        used = sorted(set(layer for _, layer, _ in problem["conductors"]))
        stack = Stack(problem["itf"], used)
        for layer in used:
            if layer in stack.vias:
                raise Fault(f"conductor layer {layer} is a VIA, give a CONDUCTOR")
        segments = plain(problem)
        length = 0.0
    mesher = Mesher(int(problem["level"]), unit)
    surfaces, margin, domain = build(problem, stack, segments, mesher)
    panels = sum(len(panels) for _, _, panels, _, _ in surfaces)
    return problem, stack, segments, length, mesher, surfaces, panels, margin, domain


def command_panels(arguments):
    if len(arguments) != 1:
        raise Fault("usage: fastcap.py panels INPUT")
    _, _, segments, _, _, _, panels, _, _ = prepare(arguments[0])
    print(f"panels = {panels}")
    print(f"conductors = {len(segments)}")


def command_solve(arguments):
    if len(arguments) != 2:
        raise Fault("usage: fastcap.py solve INPUT OUTPUT")
    started = time.time()
    problem, stack, segments, length, mesher, surfaces, panels, margin, domain = prepare(arguments[0])
    meshed = time.time()
    names, matrix, count = solve(surfaces, domain)
    solved = time.time()
    order = [names.index(segment.name) for segment in segments]
    matrix = matrix[numpy.ix_(order, order)]
    asymmetry = check(matrix)

    lines = [("level", int(problem["level"])), ("panels", panels), ("conductors", len(segments)),
             ("margin", margin), ("depth", depth(domain)), ("seconds_mesh", meshed - started), ("seconds_solve", solved - meshed)]
    lines += mesher.spec()
    for name, value in stack.figures():
        if name.startswith(("reduc", "effective", "interface")) or name in [f"{layer}_{face}" for layer in stack.used for face in ("bottom", "top")]:
            lines.append((name, value))
    lines.append(("asymmetry", asymmetry))

    matrix_text = ""
    if problem["spiral"]:
        figures = energy([s.half for s in segments], [s.middle for s in segments], length, matrix)
        lines += [("path_length", length), ("segments_a", sum(s.half == "a" for s in segments)),
                  ("segments_b", sum(s.half == "b" for s in segments))]
        lines += [(name, figures[name]) for name in ("cox_a", "cox_b", "cs", "c_static")]
        symmetric = (matrix + matrix.T) / 2
        rings = sorted(set(s.ring for s in segments if s.kind == "ring"))
        for k in rings[:-1]:
            inner = [i for i, s in enumerate(segments) if s.kind == "ring" and s.ring == k]
            outer = [i for i, s in enumerate(segments) if s.kind == "ring" and s.ring == k + 1]
            lines.append((f"c_ring_{k}_{k + 1}", float(-symmetric[numpy.ix_(inner, outer)].sum())))
        matrix_text += f"length {length:.9g}\n"
        for s in segments:
            matrix_text += f"segment {s.name} {s.half} {s.middle:.9g} # {s.label}, {s.length:.4f} um\n"
    else:
        rows = matrix.sum(axis=1)
        for i, segment in enumerate(segments):
            lines.append((f"c_{segment.name}", float(rows[i])))
        for i, first in enumerate(segments):
            for j, second in enumerate(segments[i + 1:], i + 1):
                lines.append((f"c_{first.name}_{second.name}", float(-(matrix[i, j] + matrix[j, i]) / 2)))
        for s in segments:
            matrix_text += f"conductor {s.name}\n"
    for i, s in enumerate(segments):
        matrix_text += f"row {s.name} " + " ".join(f"{value:.9g}" for value in matrix[i]) + "\n"

    write_lines(arguments[1], lines)
    with open(arguments[1] + ".matrix", "w") as channel:
        channel.write(matrix_text)


def command_energy(arguments):
    if len(arguments) != 2:
        raise Fault("usage: fastcap.py energy MATRIX OUTPUT")
    halves, positions, length, matrix = read_matrix(arguments[0])
    figures = energy(halves, positions, length, matrix)
    write_lines(arguments[1], [(name, figures[name]) for name in ("cox_a", "cox_b", "cs", "c_static")])


def main(arguments):
    commands = {"stack": command_stack, "panels": command_panels, "solve": command_solve, "energy": command_energy}
    if not arguments or arguments[0] not in commands:
        raise Fault("usage: fastcap.py stack ITF | panels INPUT | solve INPUT OUTPUT | energy MATRIX OUTPUT")
    commands[arguments[0]](arguments[1:])


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Fault as fault:
        print(f"fastcap: {fault}", file=sys.stderr)
        sys.exit(1)
    except Exception as error:
        print(f"fastcap: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(2)
