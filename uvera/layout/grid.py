"""Maze router on a li1 and met1 grid"""
import heapq
from collections import defaultdict

from uvera.geom.shapes import GeometryError

GX = 115            # x pitch: a quarter of the unithd site
GY = 170            # y pitch: half the li1 track pitch
HALF = 85           # half a li1 wire
M1_HALF = 70        # half a met1 wire
LI1, MET1 = 0, 1

# another net's node may not come within this many lines: |di| <= 2 and |dj| <= 1
REACH_X, REACH_Y = 2, 1

# a via's met1 landing is 0.29 wide, so other met1 keeps one more line away in x
VIA_REACH_X = 3

STEP_COST = {LI1: 1, MET1: 8}
VIA_COST = 30


class RouteError(GeometryError):
    pass


def x_of(i):
    return i * GX


def y_of(j):
    return j * GY


class Router:
    """Nets on grid nodes (layer, i, j); a node of one net keeps every other
    net's nodes out of its reach, so wires keep li.3 and m1.2 apart."""

    def __init__(self, width, height, edge=2):
        self.ni = width // GX
        self.nj = height // GY
        self.edge = edge
        self.owner = {}
        self.forbidden = set()
        self.via_ok = set()
        self.drawn = defaultdict(set)      # net -> nodes to draw
        self.links = defaultdict(set)      # net -> pairs of adjacent nodes
        self.vias = defaultdict(set)       # net -> (i, j) with an mcon
        self.unfilled = []                 # same-net pairs too near another net to fill
        self.met1_tracks = None            # rows where met1 may run along x (None: every row)

    def inside(self, node):
        layer, i, j = node
        return self.edge <= i <= self.ni - self.edge and 0 <= j <= self.nj

    def claim(self, net, nodes, draw=False):
        """Give nodes to a net (terminal pads, rails); a clash with another net fails."""
        for node in nodes:
            other = self.owner.get(node)
            if other not in (None, net):
                raise RouteError(f"node {node} of {net} is already {other}'s")
            if self.crowded(net, node):
                raise RouteError(f"node {node} of {net} comes within reach of another net")
            self.owner[node] = net
            if draw:
                self.drawn[net].add(node)

    def forbid(self, nodes):
        self.forbidden.update(nodes)

    def allow_vias(self, nodes):
        self.via_ok.update(nodes)

    def crowded(self, net, node):
        layer, i, j = node
        for di in range(-REACH_X, REACH_X + 1):
            for dj in range(-REACH_Y, REACH_Y + 1):
                other = self.owner.get((layer, i + di, j + dj))
                if other is not None and other != net:
                    return True
        return False

    def usable(self, net, node):
        if not self.inside(node) or node in self.forbidden:
            return False
        owner = self.owner.get(node)
        if owner is not None:
            return owner == net
        return not self.crowded(net, node)

    def neighbours(self, net, node):
        layer, i, j = node
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            # met1 runs along x only on its own tracks; between them it may only step in y
            if layer == MET1 and di and self.met1_tracks is not None and j not in self.met1_tracks:
                continue
            nxt = (layer, i + di, j + dj)
            if self.usable(net, nxt):
                yield nxt, STEP_COST[layer]
        other = (MET1 if layer == LI1 else LI1, i, j)
        if (i, j) in self.via_ok and self.usable(net, other):
            yield other, VIA_COST

    @staticmethod
    def via_halo(vias):
        """met1 nodes beyond reach that a via's wider landing still keeps from other nets."""
        for i, j in vias:
            for di in range(-VIA_REACH_X, VIA_REACH_X + 1):
                if abs(di) > REACH_X:
                    yield (MET1, i + di, j)

    def window(self, node):
        layer, i, j = node
        for di in range(-REACH_X, REACH_X + 1):
            for dj in range(-REACH_Y, REACH_Y + 1):
                yield (layer, i + di, j + dj)

    def connect(self, net, tree, target, cost):
        """Cheapest path from any node of tree to any node of target; returns its nodes."""
        target = set(target)
        dist = {n: 0 for n in tree}
        prev = {}
        heap = [(0, n) for n in sorted(tree)]
        heapq.heapify(heap)
        while heap:
            d, node = heapq.heappop(heap)
            if d > dist.get(node, float("inf")):
                continue
            if node in target:
                path = [node]
                while path[-1] in prev:
                    path.append(prev[path[-1]])
                return path[::-1]
            for nxt, step in self.neighbours(net, node):
                nd = d + step * (cost(nxt, via=True) if nxt[0] != node[0] else cost(nxt))
                if nd < dist.get(nxt, float("inf")):
                    dist[nxt] = nd
                    prev[nxt] = node
                    heapq.heappush(heap, (nd, nxt))
        return None

    def route_net(self, net, terminals, cost):
        """Join a net's terminals into one tree; returns (nodes, links, vias)."""
        terminals = [set(t) for t in terminals if t]
        nodes, links, vias = set(), set(), set()
        if len(terminals) < 2:
            return nodes, links, vias
        tree = set(terminals[0])
        rest = terminals[1:]
        while rest:
            best = None
            for t in rest:
                path = self.connect(net, tree, t, cost)
                if path and (best is None or len(path) < len(best[1])):
                    best = (t, path)
            if best is None:
                raise RouteError(f"net {net}: no path to {sorted(rest[0])[:3]}...")
            t, path = best
            for a, b in zip(path, path[1:]):
                if a[0] != b[0]:
                    vias.add((a[1], a[2]))
                else:
                    links.add((a, b))
            nodes |= set(path)
            tree |= set(path) | t
            rest.remove(t)
        return nodes, links, vias

    def route_all(self, entries, rounds=200, known=None):
        """Negotiated routing: nets may crowd each other while costs rise where
        they do, until no routed node lies within reach of another net's.
        known: routes from an earlier run, by key, taken as they are."""
        known = known or {}
        self.fixed = dict(self.owner)
        for key, (net, (nodes, links, vias)) in known.items():
            for node in nodes:
                self.owner.setdefault(node, net)
        entries = [e for e in entries if e[0] not in known]
        if not entries:
            self.routes = dict(known)
            self.commit()
            return 0
        history = defaultdict(float)
        self.entry_terminals = {key: terminals for key, net, terminals in entries}
        # the vias of kept routes keep their landings and mcon.2 from the nets routed now
        kept_halo, kept_via_near = defaultdict(set), defaultdict(set)
        for net, (nodes, links, vias) in known.values():
            self.mark_vias(net, vias, kept_halo, kept_via_near)
        for k in range(rounds):
            pressure = 0.5 * 1.15 ** k
            occupied = defaultdict(set)
            halo = defaultdict(set, {n: set(v) for n, v in kept_halo.items()})
            via_near = defaultdict(set, {n: set(v) for n, v in kept_via_near.items()})
            result = {}
            for key, net, terminals in entries:
                def cost(node, net=net, via=False):
                    others = set(halo.get(node, ()))
                    for near in self.window(node):
                        others |= occupied.get(near, set())
                    others.discard(net)
                    # vias of other nets must keep mcon.2 and m1.2 from each other
                    crowd = len(others) + (len(via_near.get(node[1:], set()) - {net}) if via else 0)
                    return (1 + history[node]) * (1 + pressure * crowd)
                got = self.route_net(net, terminals, cost)
                result[key] = (net, got)
                for node in got[0]:
                    occupied[node].add(net)
                self.mark_vias(net, got[2], halo, via_near)
            clashes = set()
            for net, (nodes, links, vias) in result.values():
                for ij in vias:
                    if via_near.get(ij, set()) - {net}:
                        clashes.add((MET1,) + ij)
                # a via's landing may not reach met1 held before routing
                if any(self.owner.get(n) not in (None, net) for n in self.via_halo(vias)):
                    clashes.update((MET1,) + ij for ij in vias)
            for node, owners in occupied.items():
                if halo.get(node, set()) - owners:
                    clashes.add(node)
                    continue
                for near in self.window(node):
                    if occupied.get(near, set()) - owners or (len(owners) > 1):
                        clashes.add(node)
                        break
            if not clashes:
                self.routes = dict(result)
                self.routes.update(known)
                self.li1_only(skip=set(known))
                self.commit()
                return k + 1
            for node in clashes:
                history[node] += 1
            self.last = (result, clashes)
        raise RouteError(f"routing did not settle in {rounds} rounds: {len(clashes)} nodes clash, "
                         f"e.g. {sorted(clashes)[:4]}")

    def mark_vias(self, net, vias, halo, via_near):
        """Record a net's vias: the met1 their landings keep, the (i, j) mcon.2 keeps."""
        for node in self.via_halo(vias):
            halo[node].add(net)
        for i, j in vias:
            for di in range(-VIA_REACH_X, VIA_REACH_X + 1):
                for dj in range(-2, 3):
                    via_near[(i + di, j + dj)].add(net)

    def save(self, signatures):
        """The routes as text, each with the signature of its terminals."""
        lines = []
        for key in sorted(self.routes):
            net, (nodes, links, vias) = self.routes[key]
            lines.append(f"route {key} {net} {signatures[key]}")
            lines.append("nodes " + " ".join(f"{l},{i},{j}" for l, i, j in sorted(nodes)))
            lines.append("links " + " ".join(f"{a[0]},{a[1]},{a[2]}:{b[0]},{b[1]},{b[2]}" for a, b in sorted(links)))
            lines.append("vias " + " ".join(f"{i},{j}" for i, j in sorted(vias)))
        return "\n".join(lines) + "\n"

    @staticmethod
    def load(text):
        """Routes and signatures from save's text; a garbled line fails."""
        routes, signatures = {}, {}
        rows = [line for line in text.splitlines() if line and not line.startswith("#")]
        if len(rows) % 4:
            raise RouteError("route file: records are not four lines each")
        try:
            for k in range(0, len(rows), 4):
                head, nodes, links, vias = rows[k:k + 4]
                tag, key, net, sig = head.split()
                if (tag, nodes.split()[0], links.split()[0], vias.split()[0]) != ("route", "nodes", "links", "vias"):
                    raise ValueError(head)
                triple = lambda t: tuple(int(v) for v in t.split(","))
                routes[key] = (net, ({triple(t) for t in nodes.split()[1:]},
                                     {tuple(triple(h) for h in t.split(":")) for t in links.split()[1:]},
                                     {triple(t) for t in vias.split()[1:]}))
                signatures[key] = sig
        except ValueError as e:
            raise RouteError(f"route file: unparsed record ({e})")
        return routes, signatures

    def commit(self):
        self.owner = dict(self.fixed)
        for net, (nodes, links, vias) in self.routes.values():
            for node in nodes:
                self.owner.setdefault(node, net)
            self.drawn[net] |= nodes
            self.links[net] |= links
            self.vias[net] |= vias

    def li1_only(self, skip=()):
        """Route again, on li1 alone, each net that took met1, keeping the others as they are."""
        keys = sorted(self.routes, key=lambda key: -len(self.routes[key][1][2]))
        for key in keys:
            if key in skip:
                continue
            net, (nodes, links, vias) = self.routes[key]
            if not vias:
                continue
            self.owner = dict(self.fixed)
            for other, (o_net, (o_nodes, _, _)) in self.routes.items():
                if other != key:
                    for node in o_nodes:
                        self.owner.setdefault(node, o_net)
            saved = set(self.via_ok)
            self.via_ok = set()
            try:
                terminals = self.entry_terminals[key]
                self.routes[key] = (net, self.route_net(net, terminals, lambda node, via=False: 1))
            except RouteError:
                pass
            finally:
                self.via_ok = saved

    def cleanup(self, net):
        """Add the nodes that close notches and necks between nearby nodes of one net."""
        nodes = {n for n in self.drawn[net] if n[0] == LI1}
        changed = True
        while changed:
            changed = False
            for layer, i, j in sorted(nodes):
                adds = []
                if (LI1, i + 2, j) in nodes and (LI1, i + 1, j) not in nodes:
                    adds.append([(i + 1, j)])
                for dj in (1, -1):
                    if (LI1, i + 1, j + dj) in nodes and (LI1, i + 1, j) not in nodes and (LI1, i, j + dj) not in nodes:
                        adds.append([(i + 1, j), (i, j + dj)])
                    if (LI1, i + 2, j + dj) in nodes and not any(
                            (LI1, a, b) in nodes for a, b in ((i + 1, j), (i + 1, j + dj), (i + 2, j), (i, j + dj))):
                        adds.append([(i + 1, j), (i + 1, j + dj)])
                for group in adds:
                    # a diagonal pair needs one of two corners; the others need all listed
                    options = [[g] for g in group] if len(group) == 2 and abs(group[0][1] - group[1][1]) == 1 \
                        and group[0][0] != group[1][0] else [group]
                    for option in options:
                        if all(self.usable(net, (LI1, a, b)) for a, b in option):
                            for a, b in option:
                                nodes.add((LI1, a, b))
                                self.owner[(LI1, a, b)] = net
                            changed = True
                            break
                    else:
                        self.unfilled.append((net, (i, j), group))
        self.drawn[net] |= nodes

    def shapes(self, net):
        """Rectangles (layer, x0, y0, x1, y1) of a routed net."""
        self.cleanup(net)
        out = []
        half = {LI1: HALF, MET1: M1_HALF}
        for layer, i, j in self.drawn[net]:
            h = half[layer]
            out.append((layer, x_of(i) - h, y_of(j) - h, x_of(i) + h, y_of(j) + h))
        for a, b in self.links[net]:
            if a[0] != MET1:
                continue
            h = half[a[0]]
            (la, ia, ja), (_, ib, jb) = a, b
            out.append((la, x_of(min(ia, ib)) - h, y_of(min(ja, jb)) - h,
                        x_of(max(ia, ib)) + h, y_of(max(ja, jb)) + h))
        return out
