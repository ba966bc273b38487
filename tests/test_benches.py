import importlib.util
import pathlib
import re
import sys
import unittest

CASES = pathlib.Path(__file__).parent / "cases"
BENCHES = pathlib.Path(__file__).parent.parent / "benches"

sys.path.insert(0, str(BENCHES))
spec = importlib.util.spec_from_file_location("ganrz_bench", BENCHES / "ganrz_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
spec = importlib.util.spec_from_file_location("merged_deck", BENCHES / "merged_deck.py")
merged_deck = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merged_deck)
spec = importlib.util.spec_from_file_location("flow", BENCHES / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def devices(text, cell):
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends\b", text)[0]
    found = []
    for line in body.splitlines()[1:-1]:
        if line[:1].lower() == "x":
            words = line.split()
            found.append((words[1:6], dict(word.split("=") for word in words[6:])))
    return found


class MergeTest(unittest.TestCase):
    def setUp(self):
        self.text = (CASES / "array_fingers.spice").read_text()
        self.merged, self.fingers, self.count = bench.merge_fingers(self.text)

    def test_parallel_fingers_become_one_device(self):
        self.assertEqual((self.fingers, self.count), (7, 4))
        copies = sorted(float(sizes["m"]) for _, sizes in devices(self.merged, "ganrz_array"))
        self.assertEqual(copies, [1, 2, 2, 2])

    def test_diffusion_of_each_net_is_kept(self):
        def per_net(found):
            totals = {}
            for (drain, _, source, _, _), sizes in found:
                copies = float(sizes.get("m", 1))
                for net, area in ((drain, "ad"), (source, "as")):
                    totals[net] = totals.get(net, 0) + float(sizes[area]) * copies
            return totals
        before, after = per_net(devices(re.sub(r"\n\+", " ", self.text), "ganrz_array")), per_net(devices(self.merged, "ganrz_array"))
        self.assertEqual(before.keys(), after.keys())
        for net in before:
            self.assertAlmostEqual(before[net], after[net], places=9)

    def test_other_cells_and_capacitors_are_left(self):
        self.assertEqual(len(devices(self.merged, "ganrz_gatenet")), 2)
        self.assertIn("Cw0 OUTP G 2.5e-16", self.merged)

    def test_netlist_without_array_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.merge_fingers(".subckt other A B\n.ends\n")


class MismatchSwitchTest(unittest.TestCase):
    def test_header_switch(self):
        self.assertTrue(bench.without_mismatch("* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n"))
        self.assertFalse(bench.without_mismatch("* tt\n.param MC_MM_SWITCH=1\n"))
        self.assertFalse(bench.without_mismatch("* a header that names no switch\n"))


class MergedDeckTest(unittest.TestCase):
    def setUp(self):
        self.lines = merged_deck.body(BENCHES / "gatenet.sp")

    def test_blocks_dropped_and_bench_files_written_out(self):
        self.assertFalse([line for line in self.lines if line.lower().startswith(".include")])
        self.assertIn("lo_emf", merged_deck.parameters(self.lines))
        self.assertTrue(any(line.startswith("xgn lo g shunt") for line in self.lines))
        self.assertIn("tran 20p 1960n 0 50p", self.lines)

    def test_deck_ends_before_end_card(self):
        self.assertEqual([line for line in self.lines if line.split()[:1] == [".end"]], [])
        self.assertEqual(self.lines[-1].strip().lower(), ".endc")

    def test_deck_leaves_corner_parameters_alone(self):
        header = [".param MC_MM_SWITCH=0", ".param vdd=1.8"]
        self.assertEqual(merged_deck.parameters(self.lines) & merged_deck.parameters(header), set())
        self.assertEqual(merged_deck.parameters([".param vdd=1.7 lo_emf=1"]), {"vdd", "lo_emf"})

    def test_failed_measures_are_named(self):
        log = ("pad_sample = 3.7773e-01 at= 5.6e-07\n"
               "meas tran tz_fall when v(g)=0.5 fall=1 from=1897n failed!\n"
               "Error: measure  tz_rise  :  out of interval\n"
               "crest_v = failed\n")
        self.assertEqual(merged_deck.failed_measures(log), ["tz_fall", "tz_rise", "crest_v"])
        self.assertEqual(merged_deck.failed_measures("pad_sample = 3.7773e-01\n"), [])

    def test_probes_into_the_array_follow_the_extraction(self):
        lines = merged_deck.flat_probes(merged_deck.body(BENCHES / "comparator.sp"))
        self.assertIn("let n1_v = v(xarr.xc2_n1)", lines)
        self.assertIn("save v(cal) v(calref) v(comp) v(xarr.xc2_n1) i(vddc)", lines)
        self.assertEqual(merged_deck.flat_probes(["let hv = v(xgn.hv)"]), ["let hv = v(xgn.hv)"])


class FlowTest(unittest.TestCase):
    FREE = ["sequencer.reset_sync\\[0\\]$_DFF_PN0_", "sequencer.reset_sync\\[1\\]$_DFF_PN0_",
            "selector/reset_sync\\[0\\]$_DFF_PN0_", "selector/reset_sync\\[1\\]$_DFF_PN0_",
            "selector/phase$_DFF_PN0_", "selector/waiting_phase$_DFF_PN0_",
            *(f"selector/{register}\\[{bit}\\]$_DFF_PN0_" for register in ("pointer", "waiting_pointer")
              for bit in range(3)),
            *(f"selector/d\\[{bit}\\]$_DFF_PN0_" for bit in range(8))]

    def test_free_registers_as_designed(self):
        self.assertEqual(len(self.FREE), flow.FREE_REGISTERS)
        self.assertEqual(flow.free_register_problems(self.FREE), [])

    def test_merged_synchroniser_is_named(self):
        problems = flow.free_register_problems(self.FREE[2:])
        self.assertEqual(problems, ["0 flip-flops of the sequencer's reset synchroniser on the clock port, against 2"])

    def test_stray_register_on_the_port_is_named(self):
        problems = flow.free_register_problems([*self.FREE, "sequencer.trim_flipped\\[3\\]$_DFFE_PN0P_"])
        self.assertEqual(problems, ["sequencer.trim_flipped[3]$_DFFE_PN0P_ is on the clock port"])

    def test_power_figures(self):
        text = "".join(f"power {key} = {index}.5\n" for index, key in enumerate(flow.POWER_KEYS))
        figures = flow.power_figures("[INFO STA] read\n" + text + "power selector_port_and_clock_buffers = 13\n")
        self.assertEqual(figures["selector_cells"], 0.5)
        self.assertEqual(figures["shaped_selector_w"], len(flow.POWER_KEYS) - 0.5)

    def test_missing_or_repeated_power_figure_fails(self):
        text = "".join(f"power {key} = 1e-4\n" for key in flow.POWER_KEYS)
        with self.assertRaises(flow.FlowError):
            flow.power_figures(text.replace("power idle_w = 1e-4\n", ""))
        with self.assertRaises(flow.FlowError):
            flow.power_figures(text + "power shaped_w = 2e-4\n")


if __name__ == "__main__":
    unittest.main()
