import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "benches"))
import junctions  # noqa: E402

Junction = junctions.Junction
NetlistError = junctions.NetlistError

SCHEMATIC = [
    Junction("xdut.tail", "vdd", "xdut.xt", "p+"),
    Junction("0", "vdd", "xdut.xt", "n-well"),
    Junction("xdut.na", "xdut.tail", "xdut.xp1", "p+"),
    Junction("0", "xdut.tail", "xdut.xp1", "n-well"),
    Junction("vref", "xdut.tail", "xdut.xp2", "p+"),
    Junction("0", "xdut.na", "xdut.xm1", "n+"),
    Junction("0", "vref", "xdut.xm2", "n+"),
    Junction("0", "xdut.nw", "xdut.xq", "n-well"),
    Junction("xdut.pb", "vdd", "xdut.xb.xd", "p+"),
]

EXTRACTED = [
    Junction("0", "vref", "xdut.x0", "n+"),
    Junction("xdut.xgen_ng", "xdut.xgen_s1", "xdut.x1", "p+"),
    Junction("0", "xdut.xgen_s1", "xdut.x1", "n-well"),
    Junction("0", "vdd", "xdut.x3", "n-well"),
    Junction("xdut.net_12_5_30_2", "vdd", "xdut.x4", "p+"),
    Junction("xdut.xgen_s1", "vdd", "xdut.x4", "p+"),
    Junction("0", "xdut.xgen_ng", "xdut.x6", "n+"),
]


class Folder(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = pathlib.Path(self.scratch.name)

    def tearDown(self):
        self.scratch.cleanup()

    def deck(self, body, cells=None):
        if cells is not None:
            (self.folder / "cells.spice").write_text(cells)
        path = self.folder / "run.sp"
        path.write_text("* title\n" + body)
        return path


class JunctionListTest(Folder):
    def test_schematic_netlist(self):
        self.assertEqual(junctions.junctions(CASES / "junctions_schematic.sp"), SCHEMATIC)

    def test_extracted_netlist(self):
        self.assertEqual(junctions.junctions(CASES / "junctions_extracted.sp"), EXTRACTED)

    def test_pnp_emitter_is_left_out(self):
        nodes = {node for junction in SCHEMATIC for node in (junction.anode, junction.cathode)}
        self.assertNotIn("xdut.in", nodes)

    def test_name_gives_nodes_layer_and_device(self):
        self.assertEqual(SCHEMATIC[2].name, "xdut.na to xdut.tail (p+ junction of xdut.xp1)")

    def test_title_line_is_no_card(self):
        path = self.deck("XM1 a b 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n")
        path.write_text("XM9 c d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n" + path.read_text().split("\n", 1)[1])
        self.assertEqual([junction.cathode for junction in junctions.junctions(path)], ["a"])

    def test_plain_mos_and_diode_cards(self):
        path = self.deck("M1 d g s w pfet_3v3 w=1u l=1u\nD1 a k diode_model\n")
        self.assertEqual(junctions.junctions(path), [
            Junction("d", "w", "m1", "p+"), Junction("s", "w", "m1", "p+"), Junction("0", "w", "m1", "n-well"),
            Junction("a", "k", "d1", "diode"),
        ])

    def test_ground_aliases_are_one_node(self):
        path = self.deck("XM1 a b gnd 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n")
        self.assertEqual(junctions.junctions(path), [Junction("0", "a", "xm1", "n+")])

    def test_every_p_diffusion_on_the_rail_against_its_well(self):
        # the list keeps one junction per pair of nodes, named after the first device that has it
        path = self.deck(".include cells.spice\nXDUT vdd 0 vq pb nb vgr h bgr_rail\n",
                         (CASES / "rail_cells.spice").read_text())
        pairs = {(junction.anode, junction.cathode) for junction in junctions.junctions(path)}
        self.assertIn(("vq", "xdut.w"), pairs)
        self.assertIn(("vdd", "xdut.w"), pairs)
        self.assertIn(("xdut.pg", "xdut.w"), pairs)
        self.assertIn(("xdut.x", "vq"), pairs)
        self.assertIn(("0", "xdut.w"), pairs)

    def test_unknown_kit_device_fails(self):
        path = self.deck("XQ c b e sky130_fd_pr__npn_05v5_W1p00L1p00\n")
        with self.assertRaisesRegex(NetlistError, "npn_05v5.*junctions that the list does not know"):
            junctions.junctions(path)

    def test_unknown_subcircuit_fails(self):
        path = self.deck("XDUT a b missing_cell\n")
        with self.assertRaisesRegex(NetlistError, "no subcircuit missing_cell"):
            junctions.junctions(path)

    def test_port_count_mismatch_fails(self):
        path = self.deck(".subckt cell A B\nXM1 A A B B sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n.ends\nXDUT a cell\n")
        with self.assertRaisesRegex(NetlistError, "1 nodes for the 2 ports of cell"):
            junctions.junctions(path)

    def test_missing_include_fails(self):
        path = self.deck(".include cells.spice\n")
        with self.assertRaisesRegex(NetlistError, "no such netlist"):
            junctions.junctions(path)

    def test_unclosed_subcircuit_fails(self):
        path = self.deck(".subckt cell A\nXM1 A A 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n")
        with self.assertRaisesRegex(NetlistError, "no .ends"):
            junctions.junctions(path)

    def test_global_nodes_fail(self):
        path = self.deck(".global vpwr\nXM1 a b 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n")
        with self.assertRaisesRegex(NetlistError, ".global"):
            junctions.junctions(path)

    def test_circuit_without_junction_fails(self):
        path = self.deck("R1 a 0 1k\nXC a 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n")
        with self.assertRaisesRegex(NetlistError, "no junction"):
            junctions.junctions(path)


class ListFileTest(Folder):
    def test_alias_finds_a_node_kept_or_flattened(self):
        kept = [Junction("xdut.xcore.xdup.s4", "vq", "xdut.xcore.xdup.xt42", "p+")]
        flat = [Junction("xdut.xcore.xdup_s4", "vq", "xdut.xcore.x7", "p+")]
        self.assertEqual(junctions.find_node(kept, "xdut.xcore", "s4"), "xdut.xcore.xdup.s4")
        self.assertEqual(junctions.find_node(flat, "xdut.xcore", "s4"), "xdut.xcore.xdup_s4")

    def test_alias_that_is_not_one_node_fails(self):
        two = [Junction("xdut.xcore.a.s4", "vq", "xdut.xcore.x1", "p+"),
               Junction("xdut.xcore.b_s4", "vq", "xdut.xcore.x2", "p+")]
        with self.assertRaisesRegex(NetlistError, "2 nodes named s4"):
            junctions.find_node(two, "xdut.xcore", "s4")
        with self.assertRaisesRegex(NetlistError, "0 nodes named s44"):
            junctions.find_node(two, "xdut.xcore", "s44")

    def test_aliases_are_saved_and_named(self):
        listed = [Junction("xdut.xcore.xdup_s4", "vq", "xdut.xcore.x7", "p+")]
        junctions.write_aliases(listed, [("s4", "xdut.xcore:s4")], self.folder)
        self.assertIn("set alias_nodes = ( v(xdut.xcore.xdup_s4) )", (self.folder / "alias_nodes.ngs").read_text())
        self.assertIn("let s4 = v(xdut.xcore.xdup_s4)", (self.folder / "alias_let.ngs").read_text())

    def test_list_reads_back(self):
        junctions.write_list(SCHEMATIC, self.folder / "junctions.list")
        self.assertEqual(junctions.read_list(self.folder / "junctions.list"), SCHEMATIC)

    def test_missing_list_fails(self):
        with self.assertRaisesRegex(NetlistError, "no junction list"):
            junctions.read_list(self.folder / "junctions.list")

    def test_list_out_of_order_fails(self):
        (self.folder / "junctions.list").write_text("0 a b x1 p+\n2 c d x2 n+\n")
        with self.assertRaisesRegex(NetlistError, ":2: not a junction line"):
            junctions.read_list(self.folder / "junctions.list")


class ScriptTest(Folder):
    def test_scripts_name_every_node_once(self):
        junctions.write_scripts(EXTRACTED, self.folder)
        nodes = (self.folder / "junction_nodes.ngs").read_text().split("\n")
        self.assertEqual(nodes[0], "*ng_script")
        self.assertEqual(nodes[2], "set junction_nodes = ( v(vdd) v(vref) v(xdut.net_12_5_30_2) v(xdut.xgen_ng) "
                                   "v(xdut.xgen_s1) )")
        reduction = (self.folder / "junction_max.ngs").read_text()
        self.assertIn("let junction_max = 0 - v(vref)\n", reduction)
        self.assertIn("let junction_index = junction_index + junction_above * (6 - junction_index)\n", reduction)

    def test_main_reports_error_line_for_signoff(self):
        path = self.deck("XQ c b e sky130_fd_pr__npn_05v5_W1p00L1p00\n")
        result = subprocess.run([sys.executable, str(ROOT / "benches" / "junctions.py"), str(path), "--folder",
                                 str(self.folder)], capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)
        self.assertRegex(result.stdout, r"^Error: junction list: ")

    def test_ngspice_reduces_to_largest_and_its_index(self):
        # 0 - a falls from 0.5 V and b - 0 rises from 0 V over 1 ms, so the second leads from 0.25 ms on;
        # c - b stays at -0.5 V and never leads
        ngspice = shutil.which("ngspice")
        self.assertIsNotNone(ngspice, "ngspice is needed by this test")
        listed = [Junction("0", "a", "x1", "n+"), Junction("b", "0", "x2", "p+"), Junction("c", "b", "x3", "p+")]
        junctions.write_scripts(listed, self.folder)
        (self.folder / "run.sp").write_text(
            "reduction\nVA a 0 pwl(0 -0.5 1m 0.5)\nVB b 0 pwl(0 0 1m 1)\nVC c b -0.5\n.control\n"
            "source junction_nodes.ngs\nsave $junction_nodes\ntran 10u 1m\nsource junction_max.ngs\n"
            "set wr_singlescale\nset wr_vecnames\nwrdata out.txt junction_max junction_index\n.endc\n.end\n"
        )
        result = subprocess.run([ngspice, "-b", "run.sp"], cwd=self.folder, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        rows = [[float(field) for field in line.split()] for line in
                (self.folder / "out.txt").read_text().split("\n")[1:] if line.strip()]
        for time, largest, index in rows:
            with self.subTest(time=time):
                first, second = 0.5 - 1e3 * time, 1e3 * time
                self.assertAlmostEqual(largest, max(first, second), places=9)
                if abs(first - second) > 1e-9:
                    self.assertEqual(index, 0.0 if first > second else 1.0)


if __name__ == "__main__":
    unittest.main()
