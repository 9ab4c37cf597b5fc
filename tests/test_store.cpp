// Tests of the deck store: pruning, output files, keys and stored runs (model/store.hpp)
#include "check.hpp"
#include "store.hpp"
#include "textfile.hpp"

#include <filesystem>
#include <stdexcept>
#include <string>
#include <unistd.h>

namespace fs = std::filesystem;
using mallard::textfile::slurp;
using mallard::textfile::write_file;

namespace {

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

const char* const kDeck =
    "* title\n"
    ".include /nonexistent/models.spice\n"
    ".subckt used a b\n"
    "xinner a b\n"
    "+ inner\n"
    ".ends\n"
    ".subckt inner a b\n"
    "r1 a b 1k\n"
    ".ends\n"
    ".subckt unused a b\n"
    "+ w=1\n"
    "r2 a b 2k\n"
    ".ends\n"
    ".SUBCKT KitCell a y vdd\n"
    "r3 a y 3k\n"
    ".ENDS\n"
    "x1 n1 0 used\n"
    "x2 n1 n2 vdd KITCELL w=2\n"
    ".control\n"
    "tran 1n 10n\n"
    "wrdata wave.txt v(n1)\n"
    "echo \"a b\" > table.txt\n"
    "echo 1 2 >> table.txt\n"
    "echo fit_done = 1\n"
    ".endc\n"
    ".end\n";

}  // namespace

int main() {
    // ---- pruning ----
    {
        const std::string p = mallard::prune_subckts(kDeck);
        CHECK(has(p, ".subckt used a b\nxinner a b\n+ inner\n.ends\n"));
        CHECK(has(p, ".subckt inner a b\n"));       // reached through a kept block's continuation line
        CHECK(has(p, ".SUBCKT KitCell a y vdd\n"));  // names compare without case; parameters follow the name
        CHECK(!has(p, "unused"));
        CHECK(!has(p, "r2 a b 2k"));
        CHECK(!has(p, "+ w=1"));                     // a dropped block's continuation goes with it
        CHECK(has(p, "x1 n1 0 used\n") && has(p, ".control\n") && has(p, "wrdata wave.txt"));
        // every kept line in order: the deck less the unused block
        std::string want = kDeck;
        want.erase(want.find(".subckt unused"), std::string(".subckt unused a b\n+ w=1\nr2 a b 2k\n.ends\n").size());
        CHECK(p == want);
        CHECK(mallard::prune_subckts(p) == p);
        CHECK_THROWS_AS(mallard::prune_subckts(".subckt open a\nr1 a 0 1\n"), std::runtime_error, "no .ends");
        CHECK_THROWS_AS(mallard::prune_subckts(".ends\n"), std::runtime_error, "outside");
        CHECK_THROWS_AS(mallard::prune_subckts(".subckt a x\n.subckt b y\n.ends\n.ends\n"), std::runtime_error, "inside");
    }

    // ---- outputs ----
    {
        auto f = mallard::deck_outputs(kDeck);
        CHECK(f.size() == 2 && f[0] == "wave.txt" && f[1] == "table.txt");
        CHECK(mallard::deck_outputs("* no control\n.end\n").empty());
        CHECK_THROWS_AS(mallard::deck_outputs(".control\nwrdata ../out.txt v(a)\n.endc\n"), std::runtime_error, "plain name");
        CHECK_THROWS_AS(mallard::deck_outputs(".control\nwrdata\n.endc\n"), std::runtime_error, "without a file");
    }

    // ---- keys: FNV-1a 64 known answers ----
    CHECK(mallard::text_key("") == "cbf29ce484222325");
    CHECK(mallard::text_key("a") == "af63dc4c8601ec8c");
    CHECK(mallard::text_key("ab") != mallard::text_key("ba"));

    // ---- context: a missing included file is named, not skipped ----
    {
        std::string c = mallard::deck_context(kDeck, "set num_threads=1\n");
        CHECK(has(c, "set num_threads=1"));
        CHECK(has(c, "/nonexistent/models.spice missing"));
    }

    // ---- stored runs ----
    {
        const fs::path base = fs::temp_directory_path() / ("mallard_store_test_" + std::to_string(::getpid()));
        fs::remove_all(base);
        const std::string store = (base / "store").string();
        fs::create_directories(base / "run1");
        fs::create_directories(base / "run2");
        int runs = 0;
        std::string dir;
        auto sim = [&](const std::string& deck) {
            ++runs;
            write_file(dir + "/wave.txt", "t v\n0 " + std::to_string(runs) + "\n");
            write_file(dir + "/table.txt", "a b\n1 2\n");
            write_file(dir + "/d.sp", deck);
            write_file(dir + "/d.log", "fit_done = 1\nrun " + std::to_string(runs) + "\n");
            return std::string("fit_done = 1\nrun ") + std::to_string(runs) + "\n";
        };
        dir = (base / "run1").string();
        auto r1 = mallard::run_stored(store, dir, "d", kDeck, "ctx", sim);
        CHECK(!r1.stored && runs == 1 && has(r1.output, "run 1"));

        // the same deck in another folder: read back, outputs and log copied there, nothing simulated
        dir = (base / "run2").string();
        auto r2 = mallard::run_stored(store, dir, "d", kDeck, "ctx", sim);
        CHECK(r2.stored && runs == 1 && r2.output == r1.output);
        CHECK(slurp(dir + "/wave.txt") == "t v\n0 1\n");
        CHECK(slurp(dir + "/d.log") == r1.output);
        CHECK(slurp(dir + "/d.sp") == kDeck);

        // another text or another context runs again
        auto r3 = mallard::run_stored(store, dir, "d", std::string(kDeck) + "* one more line\n", "ctx", sim);
        CHECK(!r3.stored && runs == 2);
        auto r4 = mallard::run_stored(store, dir, "d", kDeck, "other ctx", sim);
        CHECK(!r4.stored && runs == 3);

        // an entry with an output missing is not taken
        for (const auto& e : fs::directory_iterator(store))
            if (e.is_directory() && fs::exists(e.path() / "wave.txt") &&
                slurp((e.path() / "context.txt").string()) == "ctx")
                fs::remove(e.path() / "wave.txt");
        auto r5 = mallard::run_stored(store, dir, "d", kDeck, "ctx", sim);
        CHECK(!r5.stored && runs == 4);
        auto r6 = mallard::run_stored(store, dir, "d", kDeck, "ctx", sim);
        CHECK(r6.stored && runs == 4 && has(r6.output, "run 4"));

        // a failed run leaves no entry: the next ask simulates
        const std::string failing = std::string(kDeck) + "* fails\n";
        CHECK_THROWS_AS(mallard::run_stored(store, dir, "d", failing, "ctx",
                                            [](const std::string&) -> std::string { throw std::runtime_error("ngspice failed"); }),
                        std::runtime_error, "ngspice failed");
        auto r7 = mallard::run_stored(store, dir, "d", failing, "ctx", sim);
        CHECK(!r7.stored && runs == 5);

        // a run that did not write a declared output fails and is not kept
        CHECK_THROWS_AS(mallard::run_stored(store, dir, "e", ".control\nwrdata never.txt v(a)\n.endc\n", "ctx",
                                            [](const std::string&) { return std::string("fit_done = 1\n"); }),
                        std::runtime_error, "wrote no never.txt");
        fs::remove_all(base);
    }

    std::printf("test_store: %d passed, %d failed\n", g_pass, g_fail);
    return g_fail == 0 ? 0 : 1;
}
