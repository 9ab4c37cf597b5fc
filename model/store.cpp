// Deck store of the model's fits (see store.hpp).
#include "store.hpp"
#include "textfile.hpp"

#include <cctype>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fcntl.h>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <sys/file.h>
#include <sys/stat.h>
#include <unistd.h>

namespace mallard {

namespace fs = std::filesystem;
using textfile::slurp;
using textfile::write_file;

namespace {

std::string lower(std::string x) {
    for (auto& c : x) c = char(std::tolower(static_cast<unsigned char>(c)));
    return x;
}

std::vector<std::string> words(const std::string& line) {
    std::istringstream in(line);
    std::vector<std::string> w;
    std::string x;
    while (in >> x) w.push_back(x);
    return w;
}

// Logical lines: a line and its '+' continuations, with the physical lines kept for output.
struct Logical {
    std::string text;                  // joined, for parsing
    std::vector<std::string> physical;
};

std::vector<Logical> logical_lines(const std::string& deck) {
    std::vector<Logical> out;
    std::istringstream in(deck);
    std::string line;
    while (std::getline(in, line)) {
        if (!line.empty() && line[0] == '+' && !out.empty()) {
            out.back().text += " " + line.substr(1);
            out.back().physical.push_back(line);
        } else {
            out.push_back({line, {line}});
        }
    }
    return out;
}

// The subcircuit an instance line calls: the last word before the first parameter (name=value).
std::string called(const std::string& text) {
    auto w = words(text);
    std::string last;
    for (std::size_t k = 1; k < w.size(); ++k) {
        if (w[k].find('=') != std::string::npos) break;
        last = w[k];
    }
    return lower(last);
}

}  // namespace

std::string prune_subckts(const std::string& deck) {
    auto lines = logical_lines(deck);
    // blocks by name, and the calls of each block and of the top level
    std::map<std::string, std::set<std::string>> calls;
    std::set<std::string> top;
    std::vector<std::string> owner(lines.size());  // subckt name, or "" at the top level
    std::string in_block;
    bool in_control = false;
    for (std::size_t k = 0; k < lines.size(); ++k) {
        std::string l = lower(lines[k].text);
        std::size_t s = l.find_first_not_of(" \t");
        std::string t = s == std::string::npos ? "" : l.substr(s);
        if (t.rfind(".control", 0) == 0) in_control = true;
        if (t.rfind(".subckt ", 0) == 0 && !in_control) {
            auto w = words(t);
            if (w.size() < 2) throw std::runtime_error("deck store: a .subckt line without a name");
            if (!in_block.empty()) throw std::runtime_error("deck store: .subckt " + w[1] + " inside " + in_block);
            in_block = w[1];
            calls[in_block];
            owner[k] = in_block;
            continue;
        }
        owner[k] = in_block;
        if (t.rfind(".ends", 0) == 0 && !in_control) {
            if (in_block.empty()) throw std::runtime_error("deck store: .ends outside a subcircuit");
            in_block.clear();
            continue;
        }
        if (t.rfind(".endc", 0) == 0) in_control = false;
        if (!in_control && !t.empty() && t[0] == 'x') (in_block.empty() ? top : calls[in_block]).insert(called(t));
    }
    if (!in_block.empty()) throw std::runtime_error("deck store: .subckt " + in_block + " has no .ends");

    std::set<std::string> keep;
    std::vector<std::string> todo(top.begin(), top.end());
    while (!todo.empty()) {
        std::string n = todo.back();
        todo.pop_back();
        if (!keep.insert(n).second) continue;
        auto it = calls.find(n);
        if (it != calls.end()) todo.insert(todo.end(), it->second.begin(), it->second.end());
    }
    std::string out;
    for (std::size_t k = 0; k < lines.size(); ++k) {
        if (!owner[k].empty() && !keep.count(owner[k])) continue;
        for (const auto& p : lines[k].physical) out += p + "\n";
    }
    return out;
}

std::vector<std::string> deck_outputs(const std::string& deck) {
    std::set<std::string> seen;
    std::vector<std::string> out;
    auto add = [&](const std::string& f) {
        if (f.empty() || f.find('/') != std::string::npos || f.find('$') != std::string::npos)
            throw std::runtime_error("deck store: output file '" + f + "' is not a plain name in the run folder");
        if (seen.insert(f).second) out.push_back(f);
    };
    bool in_control = false;
    for (const auto& line : logical_lines(deck)) {
        std::string l = lower(line.text);
        auto w = words(l);
        if (w.empty()) continue;
        if (w[0] == ".control") in_control = true;
        if (w[0] == ".endc") in_control = false;
        if (!in_control) continue;
        if (w[0] == "wrdata" || w[0] == "write") {
            if (w.size() < 2) throw std::runtime_error("deck store: " + w[0] + " without a file");
            add(words(line.text)[1]);
        } else if (w[0] == "echo") {
            auto orig = words(line.text);
            for (std::size_t k = 1; k + 1 < orig.size(); ++k)
                if (orig[k] == ">" || orig[k] == ">>") add(orig[k + 1]);
        }
    }
    return out;
}

std::string deck_context(const std::string& deck, const std::string& spiceinit) {
    auto stat_of = [](const std::string& path) {
        struct stat st {};
        if (::stat(path.c_str(), &st) != 0) return path + " missing";
        return path + " " + std::to_string(st.st_size) + " " + std::to_string(st.st_mtim.tv_sec) + "." +
               std::to_string(st.st_mtim.tv_nsec);
    };
    std::string ctx = "spiceinit:\n" + spiceinit + "\n";
    std::string ngspice = "ngspice not on PATH";
    if (const char* path = std::getenv("PATH")) {
        std::istringstream in(path);
        std::string d;
        while (std::getline(in, d, ':'))
            if (!d.empty() && ::access((d + "/ngspice").c_str(), X_OK) == 0) {
                ngspice = stat_of(fs::weakly_canonical(d + "/ngspice").string());
                break;
            }
    }
    ctx += "ngspice: " + ngspice + "\n";
    for (const auto& line : logical_lines(deck)) {
        auto w = words(line.text);
        if (w.size() < 2) continue;
        std::string kw = lower(w[0]);
        if (kw != ".include" && kw != ".lib" && kw != ".inc") continue;
        std::string path = w[1];
        if (path.size() >= 2 && (path.front() == '"' || path.front() == '\'')) path = path.substr(1, path.size() - 2);
        if (!path.empty() && path[0] == '/') ctx += "file: " + stat_of(path) + "\n";
    }
    return ctx;
}

std::string text_key(const std::string& text) {
    std::uint64_t h = 14695981039346656037ull;  // offset basis 0xcbf29ce484222325
    for (unsigned char c : text) {
        h ^= c;
        h *= 1099511628211ull;
    }
    char buf[17];
    std::snprintf(buf, sizeof buf, "%016llx", static_cast<unsigned long long>(h));
    return buf;
}

namespace {

// An exclusive lock on a file, released when it goes out of scope.
struct FileLock {
    int fd = -1;
    explicit FileLock(const std::string& path) {
        fd = ::open(path.c_str(), O_RDWR | O_CREAT, 0644);
        if (fd < 0) throw std::runtime_error("deck store: cannot open " + path);
        if (::flock(fd, LOCK_EX) != 0) {
            ::close(fd);
            throw std::runtime_error("deck store: cannot lock " + path);
        }
    }
    ~FileLock() {
        if (fd >= 0) {
            ::flock(fd, LOCK_UN);
            ::close(fd);
        }
    }
    FileLock(const FileLock&) = delete;
    FileLock& operator=(const FileLock&) = delete;
};

bool same_file_text(const std::string& path, const std::string& text) {
    std::error_code ec;
    if (!fs::exists(path, ec)) return false;
    try {
        return slurp(path) == text;
    } catch (const std::exception&) {
        return false;
    }
}

}  // namespace

StoreRun run_stored(const std::string& store_dir, const std::string& dir, const std::string& name,
                    const std::string& deck, const std::string& context,
                    const std::function<std::string(const std::string&)>& simulate) {
    const std::vector<std::string> files = deck_outputs(deck);
    const std::string key = name + "-" + text_key(deck + "\n* context\n" + context);
    const fs::path entry = fs::path(store_dir) / key;
    fs::create_directories(store_dir);
    FileLock lock((fs::path(store_dir) / (key + ".lock")).string());

    // a finished entry of the same text, with every output
    bool whole = fs::exists(entry / "done") && same_file_text((entry / "deck.sp").string(), deck) &&
                 same_file_text((entry / "context.txt").string(), context) && fs::exists(entry / "output.log");
    for (const auto& f : files) whole = whole && fs::exists(entry / f);
    if (whole) {
        for (const auto& f : files) fs::copy_file(entry / f, fs::path(dir) / f, fs::copy_options::overwrite_existing);
        std::string out = slurp((entry / "output.log").string());
        write_file(dir + "/" + name + ".sp", deck);
        write_file(dir + "/" + name + ".log", out);
        return {out, true};
    }

    std::string out = simulate(deck);
    // kept only once every output is there; a partial entry is written aside and moved in whole
    const fs::path part = fs::path(store_dir) / (key + ".part");
    fs::remove_all(part);
    fs::remove_all(entry);
    fs::create_directories(part);
    for (const auto& f : files) {
        if (!fs::exists(fs::path(dir) / f)) throw std::runtime_error("deck store: " + name + " wrote no " + f);
        fs::copy_file(fs::path(dir) / f, part / f);
    }
    write_file((part / "deck.sp").string(), deck);
    write_file((part / "context.txt").string(), context);
    write_file((part / "output.log").string(), out);
    write_file((part / "done").string(), "");
    fs::rename(part, entry);
    return {out, false};
}

}  // namespace mallard
