/* uscurve::liberty's C parser: reads a Liberty file from a Tcl channel and builds the
 * same tree as the pure-Tcl parser in liberty.tcl (the reference), which it mirrors
 * token for token:
 *   group    {group TYPE ARGS CHILDREN}
 *   simple   {attr NAME VALUE}
 *   complex  {complex NAME ARGS}
 * raw tokens, quotes kept; comments dropped (a comment is deleted text: it does not split
 * a word); a bus range [N:M] or <N:M> right after a word character stays in the word
 * (OpenSTA's BUS_NAME); a stray ';' is an empty statement.
 *
 *   uscurve::liberty::CParse CHANNEL ?BYTES?  ->  {ok TREE} | {err LINE} | {fallback REASON}
 *   (BYTES, the file's size if known, sizes the intern tables from the start)
 *
 * err: the text is malformed; the caller parses it again with the Tcl parser, whose
 * message names the line. fallback: the text holds what this parser leaves to the
 * reference (a NUL byte or a byte above 127 outside comments, a bus range longer than
 * the look-ahead, a read error); the caller parses it with the Tcl parser.
 *
 * Memory: the channel is read in chunks, so memory holds the tree, not the file. Every
 * token is interned (repeated names, index rows and values share one Tcl_Obj), and so are
 * argument lists and attribute nodes (an index_1 written a thousand times is one node).
 * Speed: a token is interned straight from the read buffer; strings and indentation are
 * scanned sixteen bytes at a time where SSE2 is there (baseline on x86-64).
 */
#include <tcl.h>
#include <string.h>
#include <stdlib.h>
#ifdef __SSE2__
#include <emmintrin.h>
#endif

#define CHUNK (1 << 20)
#define LOOK 4096

enum { T_WORD, T_STR, T_LP, T_RP, T_LB, T_RB, T_COLON, T_SEMI, T_COMMA, T_BSL, T_EOF,
       T_ERR, T_FALLBACK };

typedef struct {
    Tcl_Obj **items;
    int n, cap;
} Vec;

typedef struct {
    Tcl_Obj *type;   /* group type */
    Tcl_Obj *args;   /* argument list */
    Vec children;
} Frame;

/* an intern table: open addressing over objects, each slot with the object's hash and
   length, so a probe reads one cache line. The tables hold no references: every object
   they hold is in the tree by the end, or freed with the rest on failure (Release). */
typedef struct {
    unsigned int hash, len;
    Tcl_Obj *o;
} Slot;

typedef struct {
    Slot *slots;
    unsigned int nslots, nused, nslots0;
} Table;

typedef struct {
    Tcl_Channel chan;
    Tcl_Obj *chunk;   /* what one read brings (binary: a byte array) */
    char *buf;        /* CHUNK + LOOK bytes */
    int len, pos, eof;
    int line;
    char *tok;        /* a token that had to be copied (read across a refill, or a
                         comment inside a word) */
    int tcap;
    const char *tp;   /* the current token: in buf or in tok */
    int tlen;
    Table strs, lists;
    const char *reason;
} P;

/* character classes: cls 1 white space (Tcl's list separators), 2 punctuation;
   wordc: a plain word character (none of those, nor '/' '[' '<', NUL or above 127);
   strc: a plain string character (not '"' '\\' newline, NUL or above 127) */
static unsigned char cls[256], wordc[256], strc[256];

static void InitClasses(void) {
    const char *ws = " \t\n\v\f\r";
    const char *pu = "(){}:;,\\\"";
    memset(cls, 0, sizeof cls);
    for (; *ws; ws++) cls[(unsigned char)*ws] = 1;
    for (; *pu; pu++) cls[(unsigned char)*pu] = 2;
    for (int c = 0; c < 256; c++) {
        wordc[c] = !cls[c] && c != '/' && c != '[' && c != '<' && c != 0 && c < 128;
        strc[c] = c != '"' && c != '\\' && c != '\n' && c != 0 && c < 128;
    }
}

/* keep at least n bytes ahead of pos in the buffer, unless the channel is done; moves
   the unread bytes to the front (a token being read must be copied first) */
static int Ensure(P *p, int n) {
    if (p->len - p->pos >= n || p->eof) return p->len - p->pos;
    memmove(p->buf, p->buf + p->pos, p->len - p->pos);
    p->len -= p->pos;
    p->pos = 0;
    while (p->len < n && !p->eof) {
        /* Tcl_ReadChars, as the read command does: Tcl_Read spins on a gunzip channel
           whose compressed stream is cut short (Tcl 8.6.16) */
        int got = Tcl_ReadChars(p->chan, p->chunk, CHUNK + LOOK - p->len, 0), blen;
        if (got < 0) { p->reason = "read error"; p->eof = 1; return -1; }
        if (got == 0) { p->eof = 1; break; }
        unsigned char *b = Tcl_GetByteArrayFromObj(p->chunk, &blen);
        memcpy(p->buf + p->len, b, blen);
        p->len += blen;
    }
    return p->len - p->pos;
}

static void TokAppend(P *p, const char *s, int n) {
    if (p->tlen + n > p->tcap) {
        while (p->tlen + n > p->tcap) p->tcap = p->tcap ? 2 * p->tcap : 256;
        p->tok = ckrealloc(p->tok, p->tcap);
    }
    memcpy(p->tok + p->tlen, s, n);
    p->tlen += n;
}

/* eight bytes at a time */
static unsigned int Hash(const char *s, int n) {
    unsigned long long h = 0x9E3779B97F4A7C15ull ^ (unsigned long long)n, w;
    while (n >= 8) {
        memcpy(&w, s, 8);
        h = (h ^ w) * 0xff51afd7ed558ccdull;
        h ^= h >> 29;
        s += 8;
        n -= 8;
    }
    if (n) {
        w = 0;
        memcpy(&w, s, n);
        h = (h ^ w) * 0xff51afd7ed558ccdull;
    }
    h ^= h >> 32;
    h *= 0xc4ceb9fe1a85ec53ull;
    h ^= h >> 29;
    return (unsigned int)h;
}

static void Grow(Table *t) {
    unsigned int old = t->nslots;
    Slot *os = t->slots;
    t->nslots = old ? old * 2 : t->nslots0;
    t->slots = (Slot *)ckalloc(t->nslots * sizeof(Slot));
    memset(t->slots, 0, t->nslots * sizeof(Slot));
    for (unsigned int i = 0; i < old; i++) {
        if (!os[i].o) continue;
        unsigned int h = os[i].hash & (t->nslots - 1);
        while (t->slots[h].o) h = (h + 1) & (t->nslots - 1);
        t->slots[h] = os[i];
    }
    if (os) ckfree((char *)os);
}

static void FreeTable(Table *t) {
    if (t->slots) ckfree((char *)t->slots);
    t->slots = NULL;
    t->nslots = t->nused = 0;
}

/* on failure: the tables hold a reference to each of their objects while the nodes made
   so far are freed, then let go of them (freeing what nothing else holds) */
static void Hold(Table *t) {
    for (unsigned int i = 0; i < t->nslots; i++) {
        if (t->slots[i].o) Tcl_IncrRefCount(t->slots[i].o);
    }
}

static void Release(Table *t) {
    for (unsigned int i = 0; i < t->nslots; i++) {
        if (t->slots[i].o) Tcl_DecrRefCount(t->slots[i].o);
    }
}

/* the current token's one shared object */
static Tcl_Obj *Intern(P *p) {
    Table *t = &p->strs;
    if (2 * (t->nused + 1) > t->nslots) Grow(t);
    unsigned int full = Hash(p->tp, p->tlen), len = (unsigned int)p->tlen;
    unsigned int h = full & (t->nslots - 1);
    for (;;) {
        Slot *sl = &t->slots[h];
        if (!sl->o) break;
        if (sl->hash == full && sl->len == len && memcmp(sl->o->bytes, p->tp, len) == 0) return sl->o;
        h = (h + 1) & (t->nslots - 1);
    }
    Tcl_Obj *o = Tcl_NewStringObj(p->tp, p->tlen);
    t->slots[h].o = o;
    t->slots[h].hash = full;
    t->slots[h].len = len;
    t->nused++;
    return o;
}

/* one shared list object per sequence of (interned) elements */
static Tcl_Obj *InternList(P *p, Tcl_Obj **items, int n) {
    Table *t = &p->lists;
    if (2 * (t->nused + 1) > t->nslots) Grow(t);
    unsigned int full = Hash((const char *)items, n * (int)sizeof(Tcl_Obj *));
    unsigned int h = full & (t->nslots - 1);
    for (;;) {
        Slot *sl = &t->slots[h];
        if (!sl->o) break;
        if (sl->hash == full && sl->len == (unsigned int)n) {
            int c;
            Tcl_Obj **v;
            Tcl_ListObjGetElements(NULL, sl->o, &c, &v);
            if (n == 0 || memcmp(v, items, n * sizeof(Tcl_Obj *)) == 0) return sl->o;
        }
        h = (h + 1) & (t->nslots - 1);
    }
    Tcl_Obj *o = Tcl_NewListObj(n, items);
    t->slots[h].o = o;
    t->slots[h].hash = full;
    t->slots[h].len = (unsigned int)n;
    t->nused++;
    return o;
}

/* a comment, its opening consumed: to the closing one */
static int SkipComment(P *p) {
    for (;;) {
        if (Ensure(p, 2) < 2) return 1;
        const char *s = p->buf + p->pos, *e = p->buf + p->len - 1;
        while (s < e && !(s[0] == '*' && s[1] == '/')) {
            if (*s == '\n') p->line++;
            s++;
        }
        p->pos = (int)(s - p->buf);
        if (s < e) { p->pos += 2; return 0; }
    }
}

/* [N:M] or <N:M> at pos (LOOK bytes ahead, or the end of the file): its length, or 0 */
static int BusRange(P *p) {
    int avail = p->len - p->pos;
    const char *s = p->buf + p->pos;
    int i = 1, d;
    for (d = 0; i < avail && s[i] >= '0' && s[i] <= '9'; i++, d++) ;
    if (!d || i >= avail || s[i] != ':') goto nomatch;
    i++;
    for (d = 0; i < avail && s[i] >= '0' && s[i] <= '9'; i++, d++) ;
    if (!d || i >= avail) goto nomatch;
    if (s[i] == ']' || s[i] == '>') return i + 1;
nomatch:
    if (i >= avail && !p->eof) p->reason = "a bus range longer than the look-ahead";
    return 0;
}

/* the first byte at or after s that is not a plain string character */
static const unsigned char *ScanStr(const unsigned char *s, const unsigned char *e) {
#ifdef __SSE2__
    const __m128i q = _mm_set1_epi8('"'), b = _mm_set1_epi8('\\'), n = _mm_set1_epi8('\n');
    const __m128i z = _mm_setzero_si128();
    while (e - s >= 16) {
        __m128i v = _mm_loadu_si128((const __m128i *)s);
        __m128i m = _mm_or_si128(_mm_or_si128(_mm_cmpeq_epi8(v, q), _mm_cmpeq_epi8(v, b)),
                                 _mm_or_si128(_mm_cmpeq_epi8(v, n), _mm_cmpeq_epi8(v, z)));
        int mask = _mm_movemask_epi8(m) | _mm_movemask_epi8(v);
        if (mask) return s + __builtin_ctz(mask);
        s += 16;
    }
#endif
    while (s < e && strc[*s]) s++;
    return s;
}

/* the first byte at or after s that is neither a space nor a tab */
static const unsigned char *ScanBlank(const unsigned char *s, const unsigned char *e) {
#ifdef __SSE2__
    const __m128i sp = _mm_set1_epi8(' '), tb = _mm_set1_epi8('\t');
    while (e - s >= 16) {
        __m128i v = _mm_loadu_si128((const __m128i *)s);
        int mask = ~_mm_movemask_epi8(_mm_or_si128(_mm_cmpeq_epi8(v, sp), _mm_cmpeq_epi8(v, tb))) & 0xffff;
        if (mask) return s + __builtin_ctz(mask);
        s += 16;
    }
#endif
    while (s < e && (*s == ' ' || *s == '\t')) s++;
    return s;
}

/* the token is the slice [ts, pos) after what tok holds */
static void Finish(P *p, int ts) {
    if (p->tlen) {
        TokAppend(p, p->buf + ts, p->pos - ts);
        p->tp = p->tok;
    } else {
        p->tp = p->buf + ts;
        p->tlen = p->pos - ts;
    }
}

/* keep [ts, pos) in tok and read on; the new slice starts at the new pos */
static int Refill(P *p, int *ts, int n) {
    TokAppend(p, p->buf + *ts, p->pos - *ts);
    int r = Ensure(p, n);
    *ts = p->pos;
    return r;
}

static int Word(P *p) {
    int ts = p->pos;
    for (;;) {
        const unsigned char *s = (const unsigned char *)p->buf + p->pos;
        const unsigned char *e = (const unsigned char *)p->buf + p->len;
        while (s < e && wordc[*s]) s++;
        p->pos = (int)(s - (const unsigned char *)p->buf);
        if (s == e) {
            if (p->eof) break;
            if (Refill(p, &ts, LOOK) < 0) return T_FALLBACK;
            continue;
        }
        unsigned char c = *s;
        if (cls[c]) break;
        if (e - s < LOOK && !p->eof) {
            if (Refill(p, &ts, LOOK) < 0) return T_FALLBACK;
            continue;
        }
        if (c == '/') {
            if (s + 1 < e && s[1] == '*') {
                /* deleted text: the word goes on after it */
                TokAppend(p, p->buf + ts, p->pos - ts);
                p->pos += 2;
                if (SkipComment(p)) return T_ERR;
                ts = p->pos;
                continue;
            }
            p->pos++;
            continue;
        }
        if (c == '[' || c == '<') {
            int n = 0;
            if ((p->pos > ts || p->tlen) && s + 1 < e && s[1] >= '0' && s[1] <= '9') {
                n = BusRange(p);
                if (p->reason) return T_FALLBACK;
            }
            p->pos += n ? n : 1;
            continue;
        }
        p->reason = "a NUL or non-ASCII byte in a token";
        return T_FALLBACK;
    }
    Finish(p, ts);
    return T_WORD;
}

/* a string, quotes kept: a quote after an odd run of backslashes is escaped; a newline
   must follow a backslash */
static int String(P *p) {
    int ts = p->pos, run = 0;
    p->pos++;
    for (;;) {
        const unsigned char *a = (const unsigned char *)p->buf + p->pos;
        const unsigned char *e = (const unsigned char *)p->buf + p->len;
        const unsigned char *s = ScanStr(a, e);
        if (s > a) run = 0;
        p->pos = (int)(s - (const unsigned char *)p->buf);
        if (s == e) {
            if (p->eof) return T_ERR;
            if (Refill(p, &ts, LOOK) < 0) return T_FALLBACK;
            continue;
        }
        unsigned char c = *s;
        p->pos++;
        if (c == '"' && !(run & 1)) break;
        if (c == '\n') {
            if (!run) return T_ERR;
            p->line++;
        } else if (c == 0 || c > 127) {
            p->reason = "a NUL or non-ASCII byte in a string";
            return T_FALLBACK;
        }
        run = (c == '\\') ? run + 1 : 0;
    }
    Finish(p, ts);
    return T_STR;
}

/* the next token; a word or string is p->tp, p->tlen */
static int Next(P *p) {
    p->tlen = 0;
    for (;;) {
        if (p->len - p->pos < 3 && Ensure(p, 3) <= 0) return p->reason ? T_FALLBACK : T_EOF;
        const unsigned char *s = (const unsigned char *)p->buf + p->pos;
        const unsigned char *e = (const unsigned char *)p->buf + p->len;
        unsigned char c = *s;
        if (wordc[c]) return Word(p);
        switch (c) {
        case '\n': p->line++; p->pos++; continue;
        case ' ': case '\t': case '\v': case '\f': case '\r':
            p->pos = (int)(ScanBlank(s + 1, e) - (const unsigned char *)p->buf);
            continue;
        case '(': p->pos++; return T_LP;
        case ')': p->pos++; return T_RP;
        case '{': p->pos++; return T_LB;
        case '}': p->pos++; return T_RB;
        case ':': p->pos++; return T_COLON;
        case ';': p->pos++; return T_SEMI;
        case ',': p->pos++; return T_COMMA;
        case '"': return String(p);
        case '\\':
            /* a line continuation is white space; any other backslash stands alone */
            if (s + 1 < e && s[1] == '\n') { p->pos += 2; p->line++; continue; }
            if (s + 2 < e && s[1] == '\r' && s[2] == '\n') { p->pos += 3; p->line++; continue; }
            p->pos++;
            return T_BSL;
        case '/':
            if (s + 1 < e && s[1] == '*') {
                p->pos += 2;
                if (SkipComment(p)) return T_ERR;
                continue;
            }
            return Word(p);
        case '[': case '<':
            return Word(p);
        default:
            p->reason = "a NUL or non-ASCII byte in a token";
            return T_FALLBACK;
        }
    }
}

static void VecPush(Vec *v, Tcl_Obj *o) {
    if (v->n == v->cap) {
        v->cap = v->cap ? 2 * v->cap : 8;
        v->items = (Tcl_Obj **)ckrealloc((char *)v->items, v->cap * sizeof(Tcl_Obj *));
    }
    v->items[v->n++] = o;
}

typedef struct {
    Tcl_Obj *kGroup, *kAttr, *kComplex;
} Kinds;

static Tcl_Obj *Node3(P *p, Tcl_Obj *a, Tcl_Obj *b, Tcl_Obj *c) {
    Tcl_Obj *v[3] = {a, b, c};
    return InternList(p, v, 3);
}

/* returns T_EOF with *tree set, T_ERR or T_FALLBACK */
static int Parse(P *p, Kinds *k, Tcl_Obj **tree) {
    Frame *stack = NULL;
    int depth = 0, scap = 0;
    Vec top = {NULL, 0, 0};      /* statements at depth 0 */
    Vec args = {NULL, 0, 0};
    Tcl_Obj *name = NULL;
    int st = 0, t, rc = T_ERR;
    *tree = NULL;
#define CUR (depth ? &stack[depth - 1].children : &top)
    for (;;) {
        t = Next(p);
        if (t == T_ERR || t == T_FALLBACK) { rc = t; goto done; }
    again:
        switch (st) {
        case 0:
            switch (t) {
            case T_EOF: goto end;
            case T_RB: {
                if (!depth) goto done;
                Frame *f = &stack[depth - 1];
                Tcl_Obj *v[4] = {k->kGroup, f->type, f->args,
                                 Tcl_NewListObj(f->children.n, f->children.items)};
                Tcl_Obj *node = Tcl_NewListObj(4, v);
                depth--;
                VecPush(CUR, node);
                continue;
            }
            case T_SEMI: continue;
            case T_WORD: name = Intern(p); st = 1; continue;
            default: goto done;
            }
        case 1:
            if (t == T_COLON) { st = 2; continue; }
            if (t == T_LP) { args.n = 0; st = 4; continue; }
            goto done;
        case 2:
            if (t == T_WORD || t == T_STR) {
                if (!depth) goto done;
                VecPush(CUR, Node3(p, k->kAttr, name, Intern(p)));
                st = 3;
                continue;
            }
            goto done;
        case 3:
            if (t == T_SEMI) { st = 0; continue; }
            if (t == T_COLON || t == T_STR) goto done;
            st = 0;
            goto again;
        case 4:
            switch (t) {
            case T_COMMA: continue;
            case T_RP: st = 5; continue;
            case T_WORD: case T_STR: VecPush(&args, Intern(p)); continue;
            default: goto done;
            }
        case 5:
            if (t == T_LB) {
                if (!depth && top.n) goto done;
                if (depth == scap) {
                    scap = scap ? 2 * scap : 16;
                    stack = (Frame *)ckrealloc((char *)stack, scap * sizeof(Frame));
                }
                Frame *f = &stack[depth++];
                f->type = name;
                f->args = InternList(p, args.items, args.n);
                f->children.items = NULL;
                f->children.n = f->children.cap = 0;
                st = 0;
                continue;
            }
            if (t == T_STR) goto done;
            VecPush(CUR, Node3(p, k->kComplex, name, InternList(p, args.items, args.n)));
            st = 0;
            if (t == T_SEMI) continue;
            goto again;
        }
    }
end:
    if (st == 5) { VecPush(CUR, Node3(p, k->kComplex, name, InternList(p, args.items, args.n))); st = 0; }
    if (st == 1 || st == 2 || st == 4 || depth > 0) goto done;
    if (top.n != 1) goto done;
    {
        Tcl_Obj *first = top.items[0], *kind;
        if (Tcl_ListObjIndex(NULL, first, 0, &kind) != TCL_OK || kind != k->kGroup) goto done;
        *tree = first;
        rc = T_EOF;
    }
done:
    /* on failure, the nodes made so far and held by no list are freed here (a node in a
       list is freed with it; interned ones by the tables) */
    if (rc != T_EOF) {
        /* the nodes held by no list, then what the tables made that nothing holds now */
        Hold(&p->strs);
        Hold(&p->lists);
        for (int i = 0; i < top.n; i++) {
            if (top.items[i]->refCount == 0) { Tcl_IncrRefCount(top.items[i]); Tcl_DecrRefCount(top.items[i]); }
        }
        for (int d = 0; d < depth; d++) {
            Frame *f = &stack[d];
            for (int i = 0; i < f->children.n; i++) {
                Tcl_Obj *o = f->children.items[i];
                if (o->refCount == 0) { Tcl_IncrRefCount(o); Tcl_DecrRefCount(o); }
            }
        }
        Release(&p->lists);
        Release(&p->strs);
    }
    for (int d = 0; d < depth; d++) ckfree((char *)stack[d].children.items);
    if (stack) ckfree((char *)stack);
    if (top.items) ckfree((char *)top.items);
    if (args.items) ckfree((char *)args.items);
#undef CUR
    return rc;
}

static int CParseCmd(ClientData cd, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[]) {
    Kinds *k = (Kinds *)cd;
    int mode;
    P p;
    Tcl_Obj *tree, *res[2];
    if (objc != 2 && objc != 3) { Tcl_WrongNumArgs(interp, 1, objv, "channel ?bytes?"); return TCL_ERROR; }
    memset(&p, 0, sizeof p);
    /* the tables start at about a slot per 128 bytes of text (the file's size, when given),
       at most 2^17 slots: a larger start costs the peak more than the growing saves */
    {
        Tcl_WideInt bytes = 0;
        if (objc == 3 && Tcl_GetWideIntFromObj(interp, objv[2], &bytes) != TCL_OK) return TCL_ERROR;
        unsigned int n = 1 << 12;
        while (n < (1u << 17) && (Tcl_WideInt)n * 128 < bytes) n <<= 1;
        p.strs.nslots0 = n;
        p.lists.nslots0 = n;
    }
    p.chan = Tcl_GetChannel(interp, Tcl_GetString(objv[1]), &mode);
    if (!p.chan) return TCL_ERROR;
    if (!(mode & TCL_READABLE)) {
        Tcl_SetObjResult(interp, Tcl_NewStringObj("channel is not readable", -1));
        return TCL_ERROR;
    }
    if (Tcl_SetChannelOption(interp, p.chan, "-translation", "binary") != TCL_OK) return TCL_ERROR;
    p.buf = ckalloc(CHUNK + LOOK);
    p.chunk = Tcl_NewObj();
    Tcl_IncrRefCount(p.chunk);
    p.line = 1;
    int rc = Parse(&p, k, &tree);
    if (rc == T_EOF) {
        res[0] = Tcl_NewStringObj("ok", -1);
        res[1] = tree;
    } else if (rc == T_FALLBACK) {
        res[0] = Tcl_NewStringObj("fallback", -1);
        res[1] = Tcl_NewStringObj(p.reason ? p.reason : "", -1);
    } else {
        res[0] = Tcl_NewStringObj("err", -1);
        res[1] = Tcl_NewIntObj(p.line);
    }
    /* the result first, so the tree keeps what the tables release */
    Tcl_SetObjResult(interp, Tcl_NewListObj(2, res));
    FreeTable(&p.strs);
    FreeTable(&p.lists);
    ckfree(p.buf);
    Tcl_DecrRefCount(p.chunk);
    if (p.tok) ckfree(p.tok);
    return TCL_OK;
}

int Usliberty_Init(Tcl_Interp *interp) {
    Kinds *k;
    if (Tcl_InitStubs(interp, "8.6", 0) == NULL) return TCL_ERROR;
    InitClasses();
    k = (Kinds *)ckalloc(sizeof(Kinds));
    k->kGroup = Tcl_NewStringObj("group", -1);
    k->kAttr = Tcl_NewStringObj("attr", -1);
    k->kComplex = Tcl_NewStringObj("complex", -1);
    Tcl_IncrRefCount(k->kGroup);
    Tcl_IncrRefCount(k->kAttr);
    Tcl_IncrRefCount(k->kComplex);
    Tcl_CreateObjCommand(interp, "::uscurve::liberty::CParse", CParseCmd, k, NULL);
    return TCL_OK;
}
