// Deck store: a fit deck is simulated once for each distinct text, and its outputs kept under build/store.
//
// A deck's key is its text after pruning (only the subcircuits that its instances reach), the start-up
// file of its run folder, and the size and time of ngspice and of every file the deck includes by an
// absolute path. A stored run is taken only when its saved deck text equals the new one and every file
// it wrote is there; otherwise the deck runs and its outputs replace the entry. The planted faults rerun
// the model in a copy of the project: the decks that hold the patched cell change their text and run
// again, the others are read back.
#pragma once

#include <functional>
#include <string>
#include <vector>

namespace mallard {

// The deck without the .subckt blocks that no instance reaches (from the top level, through the kept
// blocks); every other line unchanged and in order.
std::string prune_subckts(const std::string& deck);

// Files the deck's control block writes in its folder: wrdata targets and echo redirections (> and >>).
std::vector<std::string> deck_outputs(const std::string& deck);

// What decides a deck's result besides its text: the start-up file's text and the size and modification
// time of ngspice on PATH and of each file named by an absolute .include or .lib line.
std::string deck_context(const std::string& deck, const std::string& spiceinit);

struct StoreRun {
    std::string output;   // the run's log
    bool stored = false;  // read back from the store
};

// Runs the deck through `simulate` (which writes dir/name.sp and dir/name.log and throws on a failed run)
// unless store_dir holds a finished run of the same deck text and context. Both ways the deck's outputs
// and name.log end up in dir. Processes that ask for the same deck at once wait for the first one.
StoreRun run_stored(const std::string& store_dir, const std::string& dir, const std::string& name,
                    const std::string& deck, const std::string& context,
                    const std::function<std::string(const std::string&)>& simulate);

// 64-bit FNV-1a of the text, as 16 hex digits.
std::string text_key(const std::string& text);

}  // namespace mallard
